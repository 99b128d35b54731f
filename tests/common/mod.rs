use std::path::{Path, PathBuf};

use captune_sizer::design::Design;
use captune_sizer::gmid::passives::{self, Passives};
use captune_sizer::gmid::Tables;
use captune_sizer::limits::Limits;
use captune_sizer::sizing::{self, Sizing};

pub const ROOT: &str = env!("CARGO_MANIFEST_DIR");

// The tables come from `make`, which builds them before the tests run.
pub fn tables_folder() -> PathBuf {
    Path::new(ROOT).join("build/gmid")
}

/// The default design sized on the built tables.
pub fn sized() -> (Sizing, Tables) {
    let design = Design::load(&Path::new(ROOT).join("designs/dpccii.toml")).unwrap();
    let limits = Limits::load(&Path::new(ROOT).join("signoff/dpccii.limits.toml")).unwrap();
    let passives = Passives::load(&passives::path(&tables_folder())).unwrap();
    let mut tables = Tables::new(&tables_folder());
    let sizing = sizing::size(&design, &limits, &mut tables, &passives).unwrap();
    (sizing, tables)
}
