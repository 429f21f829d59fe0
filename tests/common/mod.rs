use std::path::Path;

use zone_drift::common::{Corner, KitHeader};
use zone_drift::liberty::header;
use zone_drift::simulate::bench::Levels;
use zone_drift::simulate::job::Setup;
use zone_drift::spec;

/// A spec of tests/cases at one of its corners, with that corner's kit header.
pub struct Bench {
    pub spec: spec::Spec,
    pub kit: KitHeader,
    pub corner: Corner,
}

impl Bench {
    pub fn load(case: &str, corner: &str) -> Bench {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(case);
        let spec = spec::read(&path).unwrap_or_else(|error| panic!("{}", error));
        let kit = header::read(spec.header_of(corner)).unwrap_or_else(|error| panic!("{}", error));
        let corner = spec.corner(corner).unwrap_or_else(|| panic!("{}: no corner {}", path.display(), corner)).clone();
        Bench { spec, kit, corner }
    }

    /// The setup of a command on the spec, which loads the generated include.
    pub fn setup(&self, build: &Path) -> Setup {
        zone_drift::characterise::flow::setup_of(&self.spec, build).unwrap_or_else(|error| panic!("{}", error))
    }

    /// Levels of the corner with the spec's disable change.
    pub fn levels(&self) -> Levels {
        let mut levels = Levels::new(&self.corner, &self.kit);
        levels.change = self.spec.disable.change_pct / 100.0;
        levels
    }
}
