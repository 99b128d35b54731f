use std::collections::BTreeMap;
use std::fmt::Write;

use crate::circuit::{Circuit, Part};
use crate::error::{Error, Result};

/// The ngspice subcircuit of one cell. Our own subcircuits are instantiated
/// once per copy and never carry m=, which ngspice can drop.
pub fn subcircuit(circuit: &Circuit) -> Result<String> {
    circuit.check()?;
    let mut text = String::new();
    writeln!(text, ".subckt {} {}", circuit.name, circuit.ports.join(" ")).unwrap();
    for instance in &circuit.instances {
        match &instance.part {
            Part::Device(device) => {
                writeln!(text, "{}", device.spice_line(&instance.name, &instance.nets)?).unwrap();
            }
            Part::Circuit(name) => {
                if instance.name.contains('=') {
                    return Err(Error::Design(format!(
                        "{}: bad instance name {}",
                        circuit.name, instance.name
                    )));
                }
                writeln!(text, "X{} {} {name}", instance.name, instance.nets.join(" ")).unwrap();
            }
        }
    }
    writeln!(text, ".ends {}", circuit.name).unwrap();
    Ok(text)
}

/// A netlist file that says what wrote it.
pub fn file(circuits: &[&Circuit], source: &str) -> Result<String> {
    let mut text = format!("* Written by captune_sizer from {source}. Do not edit; rebuild with make.\n");
    for circuit in circuits {
        text.push('\n');
        text.push_str(&subcircuit(circuit)?);
    }
    Ok(text)
}

/// One kit device as the netlist lists it.
#[derive(Clone, Debug, PartialEq)]
pub struct ListedDevice {
    pub instance: String,
    pub model: String,
    pub parameters: Vec<(String, f64)>,
}

impl ListedDevice {
    pub fn parameter(&self, name: &str) -> Option<f64> {
        self.parameters
            .iter()
            .find(|(n, _)| n.eq_ignore_ascii_case(name))
            .map(|(_, v)| *v)
    }
}

/// Reads back the kit devices of one subcircuit of a netlist file. An
/// instance of another subcircuit of the file stands for that
/// subcircuit's devices, each named by its path, `instance/device`.
pub fn read_devices(text: &str, cell: &str) -> Result<Vec<ListedDevice>> {
    let subcircuits = read_subcircuits(text)?;
    let mut devices = Vec::new();
    expand(&subcircuits, cell, "", &mut devices, &mut Vec::new())?;
    Ok(devices)
}

fn expand(
    subcircuits: &BTreeMap<String, Vec<ListedDevice>>,
    cell: &str,
    path: &str,
    devices: &mut Vec<ListedDevice>,
    above: &mut Vec<String>,
) -> Result<()> {
    let lines = subcircuits
        .get(cell)
        .ok_or_else(|| Error::Design(format!("no subcircuit {cell} in the netlist")))?;
    if above.iter().any(|c| c == cell) {
        return Err(Error::Design(format!("{cell} places itself")));
    }
    above.push(cell.to_string());
    for line in lines {
        let instance = format!("{path}{}", line.instance);
        if subcircuits.contains_key(&line.model) {
            expand(subcircuits, &line.model, &format!("{instance}/"), devices, above)?;
        } else {
            devices.push(ListedDevice {
                instance,
                ..line.clone()
            });
        }
    }
    above.pop();
    Ok(())
}

/// Every subcircuit of a netlist file with its instance lines.
fn read_subcircuits(text: &str) -> Result<BTreeMap<String, Vec<ListedDevice>>> {
    let mut subcircuits: BTreeMap<String, Vec<ListedDevice>> = BTreeMap::new();
    let mut inside: Option<String> = None;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let first = first.to_lowercase();
        if first == ".subckt" {
            let name = words
                .get(1)
                .ok_or_else(|| Error::Design(format!("line {}: a subcircuit without a name", number + 1)))?;
            subcircuits.insert(name.to_string(), Vec::new());
            inside = Some(name.to_string());
        } else if first == ".ends" {
            inside = None;
        } else if let (Some(cell), true) = (&inside, first.starts_with('x')) {
            let model = words
                .iter()
                .skip(1)
                .take_while(|w| !w.contains('='))
                .last()
                .ok_or_else(|| Error::Design(format!("line {}: no model in '{line}'", number + 1)))?;
            let mut parameters = Vec::new();
            for word in words.iter().filter(|w| w.contains('=')) {
                let (name, value) = word.split_once('=').unwrap();
                let value: f64 = value
                    .parse()
                    .map_err(|_| Error::Design(format!("line {}: '{word}' is not a number", number + 1)))?;
                parameters.push((name.to_string(), value));
            }
            subcircuits.get_mut(cell).unwrap().push(ListedDevice {
                instance: words[0][1..].to_string(),
                model: model.to_string(),
                parameters,
            });
        } else if inside.is_some() && !first.starts_with('*') {
            return Err(Error::Design(format!("line {}: unread line '{line}'", number + 1)));
        }
    }
    Ok(subcircuits)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn garbled_parameter_fails() {
        let text = ".subckt cell a b\nXM1 a b a b sky130_fd_pr__nfet_01v8 W=1x L=1\n.ends cell\n";
        assert!(read_devices(text, "cell").is_err());
    }

    #[test]
    fn missing_cell_fails() {
        assert!(read_devices(".subckt other a\n.ends other\n", "cell").is_err());
    }

    #[test]
    fn a_subcircuit_stands_for_its_devices() {
        let text = ".subckt inner a\nXM1 a a a a sky130_fd_pr__nfet_01v8 W=2 L=1\n.ends inner\n\
                    .subckt cell a\nXone a inner\nXtwo a inner\n.ends cell\n";
        let names: Vec<String> = read_devices(text, "cell")
            .unwrap()
            .into_iter()
            .map(|d| d.instance)
            .collect();
        assert_eq!(names, ["one/M1", "two/M1"]);
        let looped = ".subckt cell a\nXone a cell\n.ends cell\n";
        assert!(read_devices(looped, "cell").is_err());
    }

    #[test]
    fn reads_model_and_sizes() {
        let text = ".subckt cell a b\nXM1 a b a b sky130_fd_pr__nfet_01v8 W=19 L=1 nf=2\n.ends cell\n";
        let devices = read_devices(text, "cell").unwrap();
        assert_eq!(devices[0].model, "sky130_fd_pr__nfet_01v8");
        assert_eq!(devices[0].parameter("w"), Some(19.0));
    }
}
