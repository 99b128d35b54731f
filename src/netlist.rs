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

/// Reads back the kit devices of one subcircuit of a netlist file.
pub fn read_devices(text: &str, cell: &str) -> Result<Vec<ListedDevice>> {
    let mut inside = false;
    let mut found = false;
    let mut devices = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let first = first.to_lowercase();
        if first == ".subckt" {
            inside = words.get(1) == Some(&cell);
            found |= inside;
        } else if first == ".ends" {
            inside = false;
        } else if inside && first.starts_with('x') {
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
            devices.push(ListedDevice {
                instance: words[0][1..].to_string(),
                model: model.to_string(),
                parameters,
            });
        } else if inside && !first.starts_with('*') {
            return Err(Error::Design(format!("line {}: unread line '{line}'", number + 1)));
        }
    }
    if !found {
        return Err(Error::Design(format!("no subcircuit {cell} in the netlist")));
    }
    Ok(devices)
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
    fn reads_model_and_sizes() {
        let text = ".subckt cell a b\nXM1 a b a b sky130_fd_pr__nfet_01v8 W=19 L=1 nf=2\n.ends cell\n";
        let devices = read_devices(text, "cell").unwrap();
        assert_eq!(devices[0].model, "sky130_fd_pr__nfet_01v8");
        assert_eq!(devices[0].parameter("w"), Some(19.0));
    }
}
