use std::path::Path;

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::pdk;

/// Our own choices for the design, as `designs/*.toml` gives them.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub kit: String,
    pub cdn: LadderChoice,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct LadderChoice {
    /// Unit nfet_01v8 of the ladder: total width and length in um.
    pub unit_w: f64,
    pub unit_l: f64,
    pub unit_fingers: u32,
}

impl Design {
    pub fn parse(text: &str, origin: &str) -> Result<Design> {
        let design: Design = toml::from_str(text).map_err(|e| Error::Design(format!("{origin}: {e}")))?;
        pdk::check_kit(&design.kit)?;
        Ok(design)
    }

    pub fn load(path: &Path) -> Result<Design> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::io(path, e))?;
        Design::parse(&text, &path.display().to_string())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "kit = \"sky130A\"\n[cdn]\nunit_w = 19.0\nunit_l = 1.0\nunit_fingers = 2\n";

    #[test]
    fn reads_the_ladder_unit() {
        let design = Design::parse(GOOD, "test").unwrap();
        assert_eq!(design.cdn.unit_fingers, 2);
    }

    #[test]
    fn unknown_key_is_named() {
        let text = GOOD.replace("unit_fingers", "unit_fingerz");
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("unit_fingerz"), "{error}");
    }

    #[test]
    fn unknown_kit_fails() {
        let text = GOOD.replace("sky130A", "nokit");
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("nokit"), "{error}");
    }
}
