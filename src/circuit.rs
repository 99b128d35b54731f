use std::collections::{BTreeMap, BTreeSet};

use crate::device::Device;
use crate::error::{Error, Result};

#[derive(Clone, Debug, PartialEq)]
pub enum Part {
    Device(Device),
    /// An instance of another subcircuit of the design, by name.
    Circuit(String),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub part: Part,
    /// Nets in the order of the part's terminals.
    pub nets: Vec<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Circuit {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Circuit {
    pub fn new(name: &str, ports: &[&str]) -> Self {
        Circuit {
            name: name.into(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            instances: Vec::new(),
        }
    }

    pub fn add_device(&mut self, name: &str, device: Device, nets: &[&str]) {
        self.instances.push(Instance {
            name: name.into(),
            part: Part::Device(device),
            nets: nets.iter().map(|n| n.to_string()).collect(),
        });
    }

    /// A long resistor as `segments` equal instances in series, named
    /// `{name}_{k}` from the first net on and joined at `{name}_joint{k}`.
    /// A single segment keeps the name.
    pub fn add_chain(&mut self, name: &str, segment: Device, segments: u32, nets: &[&str; 3]) {
        if segments <= 1 {
            self.add_device(name, segment, nets);
            return;
        }
        for k in 0..segments {
            let from = if k == 0 {
                nets[0].to_string()
            } else {
                format!("{name}_joint{k}")
            };
            let to = if k + 1 == segments {
                nets[1].to_string()
            } else {
                format!("{name}_joint{}", k + 1)
            };
            self.add_device(&format!("{name}_{k}"), segment, &[&from, &to, nets[2]]);
        }
    }

    pub fn instance(&self, name: &str) -> Option<&Instance> {
        self.instances.iter().find(|i| i.name == name)
    }

    pub fn instance_mut(&mut self, name: &str) -> Option<&mut Instance> {
        self.instances.iter_mut().find(|i| i.name == name)
    }

    /// Checks names, net counts and that every port is used.
    pub fn check(&self) -> Result<()> {
        let mut names = BTreeSet::new();
        for instance in &self.instances {
            if !names.insert(instance.name.to_lowercase()) {
                return Err(Error::Design(format!(
                    "{}: instance {} appears twice",
                    self.name, instance.name
                )));
            }
            if let Part::Device(device) = &instance.part {
                if device.terminals().len() != instance.nets.len() {
                    return Err(Error::Design(format!(
                        "{}: {} has {} nets for {} terminals",
                        self.name,
                        instance.name,
                        instance.nets.len(),
                        device.terminals().len()
                    )));
                }
            }
        }
        for port in &self.ports {
            if !self.instances.iter().any(|i| i.nets.contains(port)) {
                return Err(Error::Design(format!("{}: port {port} reaches no instance", self.name)));
            }
        }
        Ok(())
    }
}

// IDEAL CONDUCTANCE SOLVE
/// Current division of a network of MOS switches taken as ideal conductances
/// W/L, on when the gate net is in `on` and open otherwise. `held` nets sit at
/// 0 V, one unit of current enters `input`, and the result is the current that
/// leaves through each held net.
pub fn divide_current(
    circuit: &Circuit,
    input: &str,
    held: &[&str],
    on: &BTreeSet<String>,
) -> Result<BTreeMap<String, f64>> {
    let network = Network::solve(circuit, input, held, on)?
        .ok_or_else(|| Error::Design(format!("{}: input {input} has no conducting device", circuit.name)))?;
    let mut currents: BTreeMap<String, f64> = held.iter().map(|n| (n.to_string(), 0.0)).collect();
    for (a, b, g) in &network.conductors {
        for (from, to) in [(a, b), (b, a)] {
            if let Some(current) = currents.get_mut(to.as_str()) {
                *current += g * (network.voltage(from) - network.voltage(to));
            }
        }
    }
    Ok(currents)
}

/// Resistance into `input` of the same network, in units of L/W, with the
/// `held` nets at 0 V; None where no conducting device reaches `input`.
pub fn input_resistance(circuit: &Circuit, input: &str, held: &[&str], on: &BTreeSet<String>) -> Result<Option<f64>> {
    Ok(Network::solve(circuit, input, held, on)?.map(|network| network.voltage(input)))
}

/// Node voltages of the conducting devices with one unit of current into
/// `input`.
struct Network {
    conductors: Vec<(String, String, f64)>,
    free: Vec<String>,
    voltages: Vec<f64>,
}

impl Network {
    fn solve(circuit: &Circuit, input: &str, held: &[&str], on: &BTreeSet<String>) -> Result<Option<Network>> {
        let mut conductors = Vec::new();
        for instance in &circuit.instances {
            let Part::Device(device) = &instance.part else {
                return Err(Error::Design(format!(
                    "{}: {} is not a kit device",
                    circuit.name, instance.name
                )));
            };
            let Some(mos) = device.mos() else { continue };
            if on.contains(&instance.nets[1]) {
                let conductance = mos.w / mos.l * mos.multiplier as f64;
                conductors.push((instance.nets[0].clone(), instance.nets[2].clone(), conductance));
            }
        }

        let mut free: Vec<String> = Vec::new();
        for (a, b, _) in &conductors {
            for net in [a, b] {
                if !held.contains(&net.as_str()) && !free.contains(net) {
                    free.push(net.clone());
                }
            }
        }
        let Some(input_index) = free.iter().position(|n| n == input) else {
            return Ok(None);
        };

        let size = free.len();
        let index = |net: &str| free.iter().position(|n| n == net);
        let mut matrix = vec![vec![0.0; size + 1]; size];
        for (a, b, g) in &conductors {
            let (ia, ib) = (index(a), index(b));
            if let Some(i) = ia {
                matrix[i][i] += g;
            }
            if let Some(j) = ib {
                matrix[j][j] += g;
            }
            if let (Some(i), Some(j)) = (ia, ib) {
                matrix[i][j] -= g;
                matrix[j][i] -= g;
            }
        }
        matrix[input_index][size] = 1.0;
        let voltages = solve(matrix)
            .ok_or_else(|| Error::Design(format!("{}: the conductance network has a floating part", circuit.name)))?;
        Ok(Some(Network {
            conductors,
            free,
            voltages,
        }))
    }

    fn voltage(&self, net: &str) -> f64 {
        self.free
            .iter()
            .position(|n| n == net)
            .map_or(0.0, |i| self.voltages[i])
    }
}

/// Gaussian elimination with partial pivoting on an augmented matrix.
fn solve(mut matrix: Vec<Vec<f64>>) -> Option<Vec<f64>> {
    let size = matrix.len();
    for column in 0..size {
        let pivot = (column..size).max_by(|&a, &b| matrix[a][column].abs().total_cmp(&matrix[b][column].abs()))?;
        if matrix[pivot][column].abs() < 1e-12 {
            return None;
        }
        matrix.swap(column, pivot);
        for row in 0..size {
            if row != column {
                let factor = matrix[row][column] / matrix[column][column];
                for k in column..=size {
                    matrix[row][k] -= factor * matrix[column][k];
                }
            }
        }
    }
    Some((0..size).map(|i| matrix[i][size] / matrix[i][i]).collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::Nfet01v8;

    fn switch(circuit: &mut Circuit, name: &str, d: &str, g: &str, s: &str, w: f64) {
        let fet = Device::Nfet01v8(Nfet01v8::new(w, 1.0, 1, 1).unwrap());
        circuit.add_device(name, fet, &[d, g, s, "vss"]);
    }

    #[test]
    fn two_unequal_branches_split_by_conductance() {
        let mut circuit = Circuit::new("pair", &["in", "a", "b", "on", "vss"]);
        switch(&mut circuit, "M1", "in", "on", "a", 3.0);
        switch(&mut circuit, "M2", "in", "on", "b", 1.0);
        let on: BTreeSet<String> = ["on".to_string()].into();
        let currents = divide_current(&circuit, "in", &["a", "b"], &on).unwrap();
        assert!((currents["a"] - 0.75).abs() < 1e-12);
        assert!((currents["b"] - 0.25).abs() < 1e-12);

        // the other order
        let mut circuit = Circuit::new("pair", &["in", "a", "b", "on", "vss"]);
        switch(&mut circuit, "M1", "in", "on", "a", 1.0);
        switch(&mut circuit, "M2", "in", "on", "b", 3.0);
        let currents = divide_current(&circuit, "in", &["a", "b"], &on).unwrap();
        assert!((currents["a"] - 0.25).abs() < 1e-12);
    }

    #[test]
    fn open_input_fails() {
        let mut circuit = Circuit::new("pair", &["in", "a", "on", "vss"]);
        switch(&mut circuit, "M1", "in", "on", "a", 1.0);
        let currents = divide_current(&circuit, "in", &["a"], &BTreeSet::new());
        assert!(currents.is_err());
    }

    #[test]
    fn floating_island_fails() {
        let mut circuit = Circuit::new("island", &["in", "a", "on", "vss"]);
        switch(&mut circuit, "M1", "in", "on", "x", 1.0);
        let on: BTreeSet<String> = ["on".to_string()].into();
        assert!(divide_current(&circuit, "in", &["a"], &on).is_err());
    }
}
