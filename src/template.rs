use crate::error::{Error, Result};
use crate::geom::{to_nm, Nm, Rect};
use crate::layout::{Layer, Layout};
use crate::rules::Rules;
use serde::Deserialize;
use std::path::Path;

pub const KIT: &str = "ihp-sg13g2";

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    kit: String,
    site: SiteFile,
    rails: RailsFile,
    bias: BiasFile,
    nwell: NwellFile,
    taps: TapsFile,
    pins: PinsFile,
    outline: OutlineFile,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SiteFile {
    name: String,
    width: f64,
    track_pitch: f64,
    tracks: i64,
    max_sites: i64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RailsFile {
    width: f64,
    power: String,
    ground: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct BiasFile {
    net: String,
    width: f64,
    track: i64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct NwellFile {
    bottom_track: i64,
    past_top: String,
    past_side: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct TapsFile {
    cell: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PinsFile {
    min_length: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct OutlineFile {
    datatype: i16,
}

/// The row template in nanometres.
#[derive(Clone, Debug)]
pub struct Template {
    pub site_name: String,
    pub site: Nm,
    pub pitch: Nm,
    pub height: Nm,
    pub max_sites: i64,
    pub rail_width: Nm,
    pub power: String,
    pub ground: String,
    pub bias_net: String,
    pub bias_width: Nm,
    pub bias_y: Nm,
    pub nwell_y: Nm,
    pub nwell_past_top: Nm,
    pub nwell_past_side: Nm,
    pub tap_cell: String,
    pub pin_min_length: Nm,
    pub outline_datatype: i16,
}

fn item(name: &str, what: impl Into<String>) -> Error {
    Error::Template { item: name.into(), what: what.into() }
}

impl Template {
    /// The template's kit, refused unless ODLAY draws for it.
    pub fn read_kit(path: &Path) -> Result<String> {
        let kit = read_file(path)?.kit;
        if kit != KIT {
            return Err(item("kit", format!("{kit} is not a kit ODLAY draws for (only {KIT})")));
        }
        Ok(kit)
    }

    pub fn load(path: &Path, rules: &Rules) -> Result<Template> {
        let file = read_file(path)?;
        Template::read_kit(path)?;
        let rule_named = |key: &str, name: &str| -> Result<Nm> {
            if crate::rules::USED.contains(&name) {
                Ok(rules.get(name))
            } else {
                Err(item(key, format!("{name} is not a rule ODLAY reads")))
            }
        };
        let pitch = to_nm(file.site.track_pitch);
        let template = Template {
            site_name: file.site.name,
            site: to_nm(file.site.width),
            pitch,
            height: pitch * file.site.tracks,
            max_sites: file.site.max_sites,
            rail_width: to_nm(file.rails.width),
            power: file.rails.power,
            ground: file.rails.ground,
            bias_net: file.bias.net,
            bias_width: to_nm(file.bias.width),
            bias_y: pitch * file.bias.track,
            nwell_y: pitch * file.nwell.bottom_track,
            nwell_past_top: rule_named("nwell.past_top", &file.nwell.past_top)?,
            nwell_past_side: rule_named("nwell.past_side", &file.nwell.past_side)?,
            tap_cell: file.taps.cell,
            pin_min_length: to_nm(file.pins.min_length),
            outline_datatype: file.outline.datatype,
        };
        template.check(rules)?;
        Ok(template)
    }

    /// The template numbers against the kit's rules.
    pub fn check(&self, rules: &Rules) -> Result<()> {
        let grid = rules.grid();
        for (name, value) in [
            ("site.width", self.site),
            ("site.track_pitch", self.pitch),
            ("rails.width", self.rail_width),
            ("bias.width", self.bias_width),
            ("pins.min_length", self.pin_min_length),
        ] {
            if value <= 0 || value % grid != 0 {
                return Err(item(name, format!("{value} nm is not a positive multiple of the {grid} nm grid")));
            }
        }
        if self.rail_width % (2 * grid) != 0 || self.bias_width % (2 * grid) != 0 {
            return Err(item("rails.width", "rail and bias widths must centre on the grid"));
        }
        if self.rail_width < rules.get("M1_a") {
            return Err(item("rails.width", "narrower than M1_a"));
        }
        if self.bias_width < rules.get("Mn_a") {
            return Err(item("bias.width", "narrower than Mn_a"));
        }
        let nwell_height = self.height + self.nwell_past_top - self.nwell_y;
        if nwell_height < rules.get("NW_a") {
            return Err(item("nwell.bottom_track", "NWell band narrower than NW_a"));
        }
        if 2 * self.nwell_y < rules.get("NW_b") {
            return Err(item("nwell.bottom_track", "NWell bands of mirrored rows closer than NW_b"));
        }
        if self.height - self.nwell_y < rules.get("pSD_a") {
            return Err(item("nwell.bottom_track", "pSD band narrower than pSD_a"));
        }
        if self.nwell_y - rules.get("NW_d") <= self.bias_y + self.bias_width / 2 {
            return Err(item("nwell.bottom_track", "no room for NMOS devices above the bias line"));
        }
        if self.bias_y - self.bias_width / 2 < self.rail_width / 2 {
            return Err(item("bias.track", "bias line reaches the VSS rail"));
        }
        // a device in the middle of the widest cell, to the tap of a TAP one site into its neighbour
        let reach = self.max_sites * self.site / 2 + self.site;
        for rule in ["LU_a", "LU_b"] {
            if reach > rules.get(rule) {
                return Err(item("site.max_sites", format!("half the widest cell is farther than {rule} from a tap")));
            }
        }
        Ok(())
    }

    pub fn width_of(&self, sites: i64) -> Nm {
        sites * self.site
    }

    /// Rails, bias line, wells and outline of a row cell of the given width.
    pub fn draw_frame(&self, layout: &mut Layout) {
        let width = layout.width;
        let h = self.height;
        let rail = self.rail_width / 2;
        layout.add(Layer::Boundary, Rect::new(0, 0, width, h), None);
        layout.add_pin(&self.ground, Layer::Metal1, Rect::new(0, -rail, width, rail));
        layout.add_pin(&self.power, Layer::Metal1, Rect::new(0, h - rail, width, h + rail));
        let bias = self.bias_width / 2;
        layout.add_pin(
            &self.bias_net,
            Layer::Metal2,
            Rect::new(0, self.bias_y - bias, width, self.bias_y + bias),
        );
        layout.add(
            Layer::NWell,
            Rect::new(-self.nwell_past_side, self.nwell_y, width + self.nwell_past_side, h + self.nwell_past_top),
            None,
        );
    }

    /// The pSD band over the NWell, from its bottom to the top edge and no further.
    pub fn psd_band(&self, width: Nm) -> Rect {
        Rect::new(0, self.nwell_y, width, self.height)
    }

    pub fn site_lef(&self) -> Result<String> {
        crate::lef::site(self)
    }
}

fn read_file(path: &Path) -> Result<File> {
    let text = std::fs::read_to_string(path).map_err(|e| item(&path.display().to_string(), e.to_string()))?;
    toml::from_str(&text).map_err(|e| item(&path.display().to_string(), e.to_string()))
}
