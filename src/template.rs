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
    channel: ChannelFile,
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
    past_tap: String,
    past_side: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct TapsFile {
    cell: String,
    strip: f64,
    psd_over_ptap: String,
    psd_off_ntap: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ChannelFile {
    min_tracks: i64,
    device_width: f64,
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
    pub nwell_past_tap: Nm,
    pub nwell_past_side: Nm,
    pub tap_cell: String,
    pub tap_strip: Nm,
    pub psd_over_ptap: Nm,
    pub psd_off_ntap: Nm,
    /// half height of the pSD over the p-tap strip, enough for pSD_k in a one-site cell
    pub ptap_psd_half: Nm,
    pub contact: Nm,
    pub min_channel_tracks: i64,
    pub channel_device_width: Nm,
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
        let site = to_nm(file.site.width);
        let tap_strip = to_nm(file.taps.strip);
        let psd_over_ptap = rule_named("taps.psd_over_ptap", &file.taps.psd_over_ptap)?;
        let mut ptap_psd_half = tap_strip / 2 + psd_over_ptap;
        while (site + 2 * psd_over_ptap) * 2 * ptap_psd_half < rules.get("pSD_k") * 1000 {
            ptap_psd_half += rules.grid();
        }
        let template = Template {
            site_name: file.site.name,
            site,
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
            nwell_past_tap: rule_named("nwell.past_tap", &file.nwell.past_tap)?,
            nwell_past_side: rule_named("nwell.past_side", &file.nwell.past_side)?,
            tap_cell: file.taps.cell,
            tap_strip,
            psd_over_ptap,
            psd_off_ntap: rule_named("taps.psd_off_ntap", &file.taps.psd_off_ntap)?,
            ptap_psd_half,
            contact: rules.get("Cnt_a"),
            min_channel_tracks: file.channel.min_tracks,
            channel_device_width: to_nm(file.channel.device_width),
            pin_min_length: to_nm(file.pins.min_length),
            outline_datatype: file.outline.datatype,
        };
        template.check(rules)?;
        Ok(template)
    }

    /// The template numbers against the kit's rules.
    pub fn check(&self, rules: &Rules) -> Result<()> {
        let r = |name: &str| rules.get(name);
        let grid = rules.grid();
        for (name, value) in [
            ("site.width", self.site),
            ("site.track_pitch", self.pitch),
            ("rails.width", self.rail_width),
            ("bias.width", self.bias_width),
            ("taps.strip", self.tap_strip),
            ("pins.min_length", self.pin_min_length),
        ] {
            if value <= 0 || value % grid != 0 {
                return Err(item(name, format!("{value} nm is not a positive multiple of the {grid} nm grid")));
            }
        }
        if self.rail_width % (2 * grid) != 0 || self.bias_width % (2 * grid) != 0 || self.tap_strip % (2 * grid) != 0 {
            return Err(item("rails.width", "rail, bias and strip widths must centre on the grid"));
        }
        if self.rail_width < r("M1_a") || self.rail_width < self.contact + 2 * r("M1_c1") {
            return Err(item("rails.width", "narrower than M1_a or than a strip contact with its Metal1 endcap"));
        }
        if self.bias_width < r("Mn_a") {
            return Err(item("bias.width", "narrower than Mn_a"));
        }
        if self.max_sites < 1 {
            return Err(item("site.max_sites", "must be at least one site"));
        }

        // tap strips, one contact a site
        if self.tap_strip < r("Act_a") || self.tap_strip < self.contact + 2 * r("Cnt_c") {
            return Err(item("taps.strip", "narrower than Act_a or than a contact in its Activ"));
        }
        if self.site - self.contact < r("Cnt_b") || (self.site - self.contact) / 2 < r("Cnt_c") {
            return Err(item("taps.strip", "one contact a site breaks Cnt_b or Cnt_c"));
        }

        // wells and implants, mirrored rows included
        if self.nwell_top() - self.nwell_y < r("NW_a") {
            return Err(item("nwell.bottom_track", "NWell band narrower than NW_a"));
        }
        if 2 * self.nwell_y < r("NW_b") {
            return Err(item("nwell.bottom_track", "NWell bands of mirrored rows closer than NW_b"));
        }
        if self.psd_top() - self.nwell_y < r("pSD_a") {
            return Err(item("nwell.bottom_track", "pSD band narrower than pSD_a"));
        }
        if 2 * (self.height - self.psd_top()) < r("pSD_b") {
            return Err(item("taps.psd_off_ntap", "pSD bands of mirrored rows closer than pSD_b"));
        }
        if self.nwell_y - r("NW_d") <= self.bias_y + self.bias_width / 2 {
            return Err(item("nwell.bottom_track", "no room for NMOS devices above the bias line"));
        }
        if self.bias_y - self.bias_width / 2 < self.rail_width / 2 {
            return Err(item("bias.track", "bias line reaches the VSS rail"));
        }

        let tracks = crate::devices::Dims::new(rules, self).template_channel().1;
        if tracks < self.min_channel_tracks {
            return Err(item(
                "channel.min_tracks",
                format!("the channel holds {tracks} tracks, fewer than {}", self.min_channel_tracks),
            ));
        }
        Ok(())
    }

    pub fn width_of(&self, sites: i64) -> Nm {
        sites * self.site
    }

    pub fn nwell_top(&self) -> Nm {
        self.height + self.tap_strip / 2 + self.nwell_past_tap
    }

    /// Top of the pSD band, short of the n-tap strip.
    pub fn psd_top(&self) -> Nm {
        self.height - self.tap_strip / 2 - self.psd_off_ntap
    }

    /// Rails, tap strips, bias line, NWell and outline of a row cell of the
    /// given width. The pSD band is left to the caller, since a TAP cuts it.
    pub fn draw_frame(&self, layout: &mut Layout) {
        let width = layout.width;
        let h = self.height;
        let rail = self.rail_width / 2;
        let strip = self.tap_strip / 2;
        layout.add(Layer::Boundary, Rect::new(0, 0, width, h), None);
        layout.add_pin(&self.ground, Layer::Metal1, Rect::new(0, -rail, width, rail));
        layout.add_pin(&self.power, Layer::Metal1, Rect::new(0, h - rail, width, h + rail));
        let bias = self.bias_width / 2;
        layout.add_pin(
            &self.bias_net,
            Layer::Metal2,
            Rect::new(0, self.bias_y - bias, width, self.bias_y + bias),
        );

        // tap strips, a contact centred in every site
        for (net, y) in [(&self.ground, 0), (&self.power, h)] {
            layout.add_net(Layer::Activ, Rect::new(0, y - strip, width, y + strip), net);
            for site in 0..width / self.site {
                let x = site * self.site + self.site / 2;
                layout.add_net(Layer::Cont, Rect::centred(x, y, self.contact, self.contact), net);
            }
        }
        // past the sides too, where a lone cell's strip ends
        let over = self.psd_over_ptap;
        layout.add_net(Layer::PSD, Rect::new(-over, -self.ptap_psd_half, width + over, self.ptap_psd_half), &self.ground);
        layout.add(
            Layer::NWell,
            Rect::new(-self.nwell_past_side, self.nwell_y, width + self.nwell_past_side, self.nwell_top()),
            None,
        );
    }

    /// The pSD band over the NWell, up to the n-tap strip and no further.
    pub fn psd_band(&self, width: Nm) -> Rect {
        Rect::new(0, self.nwell_y, width, self.psd_top())
    }

    pub fn site_lef(&self) -> Result<String> {
        crate::lef::site(self)
    }
}

fn read_file(path: &Path) -> Result<File> {
    let text = std::fs::read_to_string(path).map_err(|e| item(&path.display().to_string(), e.to_string()))?;
    toml::from_str(&text).map_err(|e| item(&path.display().to_string(), e.to_string()))
}
