use std::path::Path;

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::pdk;

/// The locked limits of the specification, as far as the tool reads them.
#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct Limits {
    #[serde(rename = "corner", default)]
    pub corners: Vec<Corner>,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: i32,
    pub res: Option<String>,
    pub cap: Option<String>,
}

impl Limits {
    pub fn parse(text: &str, origin: &str) -> Result<Limits> {
        let limits: Limits = toml::from_str(text).map_err(|e| Error::Design(format!("{origin}: {e}")))?;
        if limits.corners.is_empty() {
            return Err(Error::Design(format!("{origin}: no [[corner]] in the limits")));
        }
        for corner in &limits.corners {
            if !pdk::PROCESS_CORNERS.contains(&corner.process.as_str()) {
                return Err(Error::Design(format!(
                    "{origin}: corner {} names unknown process '{}'",
                    corner.name, corner.process
                )));
            }
            if !(corner.vdd > 0.0) {
                return Err(Error::Design(format!(
                    "{origin}: corner {} has vdd {}",
                    corner.name, corner.vdd
                )));
            }
        }
        Ok(limits)
    }

    pub fn load(path: &Path) -> Result<Limits> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::io(path, e))?;
        Limits::parse(&text, &path.display().to_string())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOCKED: &str = include_str!("../signoff/dpccii.limits.toml");

    #[test]
    fn reads_the_locked_corners() {
        let limits = Limits::parse(LOCKED, "locked").unwrap();
        let sf_cold = limits.corners.iter().find(|c| c.name == "sf_cold").unwrap();
        assert_eq!((sf_cold.process.as_str(), sf_cold.vdd, sf_cold.temp), ("sf", 1.62, -40));
    }

    #[test]
    fn unknown_process_fails() {
        let text = "[[corner]]\nname = \"x\"\nprocess = \"nokit\"\nvdd = 1.8\ntemp = 27\n";
        assert!(Limits::parse(text, "test").unwrap_err().to_string().contains("nokit"));
    }

    #[test]
    fn no_corner_fails() {
        assert!(Limits::parse("kind = \"analog\"\n", "test").is_err());
    }

    #[test]
    fn garbled_corner_fails() {
        let text = "[[corner]]\nname = \"x\"\nprocess = \"tt\"\nvdd = \"1.8x\"\ntemp = 27\n";
        assert!(Limits::parse(text, "test").is_err());
    }
}
