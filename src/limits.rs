use std::path::Path;

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::pdk;

/// The corners and rows of a sign-off configuration and the files that it
/// includes, as far as the tool reads them.
#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct Limits {
    #[serde(default)]
    include: Option<String>,
    #[serde(rename = "corner", default)]
    pub corners: Vec<Corner>,
    #[serde(rename = "spec", default)]
    pub specs: Vec<Spec>,
}

/// A row of the specification: its name and bounds.
#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct Spec {
    pub name: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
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
    /// One file alone, without its includes.
    pub fn parse(text: &str, origin: &str) -> Result<Limits> {
        let limits: Limits = toml::from_str(text).map_err(|e| Error::Design(format!("{origin}: {e}")))?;
        limits.check(origin)?;
        Ok(limits)
    }

    fn check(&self, origin: &str) -> Result<()> {
        let limits = self;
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
            if limits.corners.iter().filter(|c| c.name == corner.name).count() > 1 {
                return Err(Error::Design(format!(
                    "{origin}: corner {} is given twice",
                    corner.name
                )));
            }
        }
        Ok(())
    }

    /// A configuration with the files that it includes, their corners and
    /// rows first. As in signoff, an include is a path from the project's
    /// root, which is the working folder.
    pub fn load(path: &Path) -> Result<Limits> {
        let mut chain = vec![path.to_path_buf()];
        let mut limits = Limits::read(path)?;
        while let Some(include) = limits.include.take() {
            let included = Path::new(&include).to_path_buf();
            if chain.contains(&included) {
                return Err(Error::Design(format!("{}: includes itself", path.display())));
            }
            chain.push(included.clone());
            let mut first = Limits::read(&included)?;
            first.corners.append(&mut limits.corners);
            first.specs.append(&mut limits.specs);
            limits = first;
        }
        limits.check(&path.display().to_string())?;
        Ok(limits)
    }

    fn read(path: &Path) -> Result<Limits> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::io(path, e))?;
        toml::from_str(&text).map_err(|e| Error::Design(format!("{}: {e}", path.display())))
    }

    /// The lower or upper bound of a row; a row or bound that is missing is an error.
    pub fn bound(&self, row: &str, upper: bool) -> Result<f64> {
        let spec = self
            .specs
            .iter()
            .find(|s| s.name == row)
            .ok_or_else(|| Error::Design(format!("no row {row} in the limits")))?;
        let bound = if upper { spec.max } else { spec.min };
        bound.ok_or_else(|| {
            Error::Design(format!(
                "row {row} has no {} bound",
                if upper { "upper" } else { "lower" }
            ))
        })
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
    fn configuration_adds_its_corners_to_the_included_ones() {
        let root = env!("CARGO_MANIFEST_DIR");
        let previous = std::env::current_dir().unwrap();
        assert_eq!(previous, Path::new(root), "tests run in the project's root");
        let limits = Limits::load(Path::new("signoff/dpccii.toml")).unwrap();
        let names: Vec<&str> = limits.corners.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names[0], "tt");
        assert_eq!(names.len(), 9);
        assert_eq!(&names[7..], ["ss_hot_passives_low", "sf_cold_high"]);
        assert_eq!(limits.bound("follower_bw", false).unwrap(), 40e6);
        assert_eq!(limits.bound("z_offset", true).unwrap(), 0.015);
        assert!(limits.bound("follower_bw", true).is_err());
        assert!(limits.bound("norow", true).is_err());
    }

    #[test]
    fn missing_include_fails() {
        let folder = std::env::temp_dir().join("captune_limits_missing_include");
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("config.toml");
        std::fs::write(&path, "include = \"signoff/nofile.toml\"\n").unwrap();
        let error = Limits::load(&path).unwrap_err().to_string();
        assert!(error.contains("nofile"), "{error}");
    }

    #[test]
    fn corner_given_twice_fails() {
        let corner = "[[corner]]\nname = \"x\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n";
        let error = Limits::parse(&format!("{corner}{corner}"), "test")
            .unwrap_err()
            .to_string();
        assert!(error.contains("given twice"), "{error}");
    }

    #[test]
    fn garbled_corner_fails() {
        let text = "[[corner]]\nname = \"x\"\nprocess = \"tt\"\nvdd = \"1.8x\"\ntemp = 27\n";
        assert!(Limits::parse(text, "test").is_err());
    }
}
