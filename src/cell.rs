use crate::access;
use crate::devices::{self, Band, Device, Dims, Fixed, MosSpec, ResistorSpec};
use crate::error::{cell_error, io_error, Result};
use crate::geom::{round_up, to_nm, Nm, Rect};
use crate::layout::{Direction, Instance, Layer, Layout, Pin, Port, Shape};
use crate::place::{self, Symmetry};
use crate::route::{self, Channel};
use crate::rules::Rules;
use crate::solver::{self, Model, Outcome, Stats};
use crate::template::Template;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Deserialize, Debug, Clone)]
#[serde(deny_unknown_fields)]
pub struct Desc {
    pub name: String,
    pub kind: Kind,
    pub ports: Vec<String>,
    #[serde(default)]
    pub inputs: Vec<String>,
    #[serde(default)]
    pub outputs: Vec<String>,
    #[serde(default)]
    pub function: Option<String>,
    #[serde(default)]
    pub sites: Option<i64>,
    #[serde(default)]
    pub device: Vec<DeviceDesc>,
    #[serde(default)]
    pub symmetry: SymmetryDesc,
    #[serde(default)]
    pub rows: Vec<Vec<String>>,
    #[serde(default)]
    pub solver: SolverDesc,
    #[serde(default)]
    pub bound: Vec<BoundDesc>,
}

#[derive(Deserialize, Debug, Clone, Copy, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Tap,
    Fill,
    Cml,
    Slice,
}

#[derive(Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct DeviceDesc {
    pub name: String,
    #[serde(rename = "type")]
    pub kind: String,
    pub w: f64,
    pub l: f64,
    #[serde(default)]
    pub fingers: Option<i64>,
    #[serde(default)]
    pub start: Option<String>,
    #[serde(default)]
    pub d: Option<String>,
    #[serde(default)]
    pub g: Option<String>,
    #[serde(default)]
    pub s: Option<String>,
    #[serde(default)]
    pub dummies: Option<i64>,
    #[serde(default)]
    pub segments: Option<i64>,
    #[serde(default)]
    pub a: Option<String>,
    #[serde(default)]
    pub b: Option<String>,
}

#[derive(Deserialize, Debug, Clone, Default)]
#[serde(deny_unknown_fields)]
pub struct SymmetryDesc {
    #[serde(default)]
    pub pairs: Vec<[String; 2]>,
    #[serde(default)]
    pub centred: Vec<String>,
    #[serde(default)]
    pub nets: Vec<[String; 2]>,
    #[serde(default)]
    pub centred_nets: Vec<String>,
    #[serde(default)]
    pub local: Vec<LocalDesc>,
    #[serde(default)]
    pub crossed: Vec<[String; 2]>,
    #[serde(default)]
    pub crossed_at: CrossedAt,
    /// the only nets whose trunks may run between the crossed pair's tracks; any when absent
    pub crossed_between: Option<Vec<String>>,
    /// devices of equal size side by side, the second drawn flipped with nets of its own, such
    /// as a current mirror's diode and output
    #[serde(default)]
    pub matched: Vec<[String; 2]>,
}

/// Where a crossed pair swaps tracks: at the cell's axis, or at the centre of
/// the pair's own span, wherever the solver puts it.
#[derive(Deserialize, Debug, Clone, Copy, Default, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum CrossedAt {
    #[default]
    Axis,
    Span,
}

/// A pair mirrored about the centre of its own device `about`.
#[derive(Deserialize, Debug, Clone)]
#[serde(deny_unknown_fields)]
pub struct LocalDesc {
    pub pair: [String; 2],
    pub about: String,
    #[serde(default)]
    pub centred_nets: Vec<String>,
    /// net pairs swapped in this pair's mirror image only; their trunks are not mirrored
    #[serde(default)]
    pub nets: Vec<[String; 2]>,
}

/// Trunks of `nets` kept within the columns of `devices`.
#[derive(Deserialize, Debug, Clone)]
#[serde(deny_unknown_fields)]
pub struct BoundDesc {
    pub nets: Vec<String>,
    pub devices: Vec<String>,
}

#[derive(Deserialize, Debug, Clone)]
#[serde(deny_unknown_fields)]
pub struct SolverDesc {
    #[serde(default = "default_seed")]
    pub seed: u32,
    #[serde(default = "default_rlimit")]
    pub rlimit: u32,
}

fn default_seed() -> u32 {
    solver::SEED
}

fn default_rlimit() -> u32 {
    solver::RLIMIT
}

impl Default for SolverDesc {
    fn default() -> Self {
        SolverDesc { seed: solver::SEED, rlimit: solver::RLIMIT }
    }
}

impl Desc {
    pub fn load(path: &Path) -> Result<Desc> {
        let text = std::fs::read_to_string(path).map_err(|e| io_error(path, e))?;
        let desc: Desc = toml::from_str(&text).map_err(|e| io_error(path, e))?;
        let stem = path.file_stem().and_then(|s| s.to_str()).unwrap_or("");
        if desc.name != stem {
            return Err(cell_error(&desc.name, format!("described in {}, a file of another name", path.display())));
        }
        Ok(desc)
    }
}

/// What a build leaves besides the views.
#[derive(Clone, Debug, Default)]
pub struct Report {
    pub stats: Option<Stats>,
    pub width_sites: i64,
    pub tracks: i64,
    pub wire: i64,
    pub channel_tracks: i64,
    /// one line per device: its first column and its width
    pub devices: Vec<String>,
    /// one line per routed net: its tracks and column spans
    pub trunks: Vec<String>,
    /// one line per signal pin: its first Via1 access point and their count
    pub access: Vec<String>,
}

pub fn build(desc: &Desc, built: &BTreeMap<String, Layout>, rules: &Rules, template: &Template) -> Result<(Layout, Report)> {
    let dims = Dims::new(rules, template);
    let (mut layout, report) = match desc.kind {
        Kind::Fill => (fill(desc, template)?, Report::default()),
        Kind::Tap if desc.name != template.tap_cell => {
            return Err(cell_error(&desc.name, format!("the template's tap cell is {}", template.tap_cell)))
        }
        Kind::Tap => (tap(desc, &dims, rules, template)?, Report::default()),
        Kind::Cml => synthesise(desc, &dims, rules, template)?,
        Kind::Slice => (slice(desc, built, template)?, Report::default()),
    };
    layout.ports = ports(desc, template);
    for port in &layout.ports {
        if !layout.pins.iter().any(|p| p.net == port.name) {
            return Err(cell_error(&desc.name, format!("port {} has no pin", port.name)));
        }
    }
    if let Some(pin) = layout.pins.iter().find(|p| !desc.ports.contains(&p.net)) {
        return Err(cell_error(&desc.name, format!("pin {} is no port of the cell", pin.net)));
    }
    layout.normalise();
    let mut report = Report { width_sites: layout.width / template.site, ..report };
    if layout.row {
        report.access = access_points(desc, &layout, rules, template)?;
    }
    Ok((layout, report))
}

/// One line a signal pin with its first access point, or an error naming the pins that have none.
fn access_points(desc: &Desc, layout: &Layout, rules: &Rules, template: &Template) -> Result<Vec<String>> {
    let signals: Vec<String> = layout.ports.iter().filter(|p| p.power.is_none() && p.name != template.bias_net).map(|p| p.name.clone()).collect();
    let access = access::AccessRules::new(rules, template.site, template.pitch, template.height);
    let found = access::points(layout, &signals, &access);
    let missing: Vec<&str> = signals.iter().filter(|s| found[*s].is_empty()).map(String::as_str).collect();
    if !missing.is_empty() {
        return Err(cell_error(
            &desc.name,
            format!("no on-track Via1 access point with room for a Metal2 patch of minimum area up and down the track: {}", missing.join(", ")),
        ));
    }
    let um = |nm: Nm| nm as f64 / 1000.0;
    Ok(signals.iter().map(|s| format!("access {s} x {:.3} y {:.3} of {}", um(found[s][0].0), um(found[s][0].1), found[s].len())).collect())
}

fn ports(desc: &Desc, template: &Template) -> Vec<Port> {
    desc.ports
        .iter()
        .map(|name| {
            let direction = if desc.inputs.contains(name) {
                Direction::Input
            } else if desc.outputs.contains(name) {
                Direction::Output
            } else {
                Direction::Inout
            };
            let power = if *name == template.power {
                Some(true)
            } else if *name == template.ground {
                Some(false)
            } else {
                None
            };
            Port { name: name.clone(), direction, power }
        })
        .collect()
}

fn frame(name: &str, sites: i64, template: &Template) -> Layout {
    let mut layout = Layout::new(name, template.width_of(sites), template.height, true);
    template.draw_frame(&mut layout);
    layout
}

fn fill(desc: &Desc, template: &Template) -> Result<Layout> {
    let sites = desc.sites.ok_or_else(|| cell_error(&desc.name, "a fill needs sites"))?;
    let mut layout = frame(&desc.name, sites, template);
    layout.add(Layer::PSD, template.psd_band(layout.width), None);
    Ok(layout)
}

/// The rows' endcap: an n-tap column down the NWell band from the n-tap strip
/// and a p-tap column up from the p-tap strip, both in the middle of the cell.
fn tap(desc: &Desc, dims: &Dims, rules: &Rules, template: &Template) -> Result<Layout> {
    let r = |name: &str| rules.get(name);
    let fail = |what: &str| cell_error(&desc.name, what);
    let column = template.tap_strip;
    let cut = column + 2 * template.psd_off_ntap;
    let p_psd = column + 2 * template.psd_over_ptap;
    // neighbours keep their NMOS active keep_n from their side
    let need = (cut + 2 * r("pSD_a")).max(p_psd + 2 * (r("pSD_d") - dims.keep_n).max(0));
    let sites = round_up(need, template.site) / template.site;
    let sites = sites + 1 - sites % 2;
    let width = template.width_of(sites);
    let cx = width / 2;
    let h = template.height;
    if cx % template.site != template.site / 2 {
        return Err(fail("the columns are off the strips' contact grid"));
    }

    let n_bottom = template.nwell_y + r("NW_e");
    let p_top = (template.nwell_y - r("NW_f")).min(template.nwell_y - r("pSD_b") - template.psd_over_ptap);
    let mut layout = frame(&desc.name, sites, template);
    let band = template.psd_band(width);
    layout.add(Layer::PSD, Rect::new(0, band.y0, cx - cut / 2, band.y1), None);
    layout.add(Layer::PSD, Rect::new(cx + cut / 2, band.y0, width, band.y1), None);
    layout.add_net(
        Layer::PSD,
        Rect::new(cx - p_psd / 2, -template.ptap_psd_half, cx + p_psd / 2, p_top + template.psd_over_ptap),
        &template.ground,
    );
    layout.extend(devices::tap_column(cx, h, n_bottom, &template.power, column, rules));
    layout.extend(devices::tap_column(cx, 0, p_top, &template.ground, column, rules));
    Ok(layout)
}

fn text(value: &Option<String>, what: &str, cell: &str) -> Result<String> {
    value.clone().ok_or_else(|| cell_error(cell, format!("device needs {what}")))
}

fn draw_device(d: &DeviceDesc, dims: &Dims, rules: &Rules, fixed: &Fixed) -> Result<Device> {
    match d.kind.as_str() {
        "nmos" | "pmos" => (if d.kind == "nmos" { devices::mos } else { devices::pmos })(
            &MosSpec {
                name: d.name.clone(),
                w: to_nm(d.w),
                l: to_nm(d.l),
                fingers: d.fingers.unwrap_or(1),
                source_first: d.start.as_deref().unwrap_or("source") == "source",
                drain: text(&d.d, "d", &d.name)?,
                gate: text(&d.g, "g", &d.name)?,
                source: text(&d.s, "s", &d.name)?,
                dummies: d.dummies.unwrap_or(0),
            },
            dims,
            rules,
            fixed,
        ),
        "rppd" => devices::rppd(
            &ResistorSpec {
                name: d.name.clone(),
                w: to_nm(d.w),
                l: to_nm(d.l),
                segments: d.segments.unwrap_or(1),
                a: text(&d.a, "a", &d.name)?,
                b: text(&d.b, "b", &d.name)?,
            },
            dims,
            rules,
            fixed,
        ),
        other => Err(cell_error(&d.name, format!("unknown device type {other}"))),
    }
}

/// The partner of a mirror pair must be the first device with its nets swapped.
fn mirror_of(first: &DeviceDesc, second: &DeviceDesc, nets: &BTreeMap<String, String>) -> bool {
    let map = |n: &Option<String>| n.as_ref().map(|n| nets.get(n).cloned().unwrap_or_else(|| n.clone()));
    let expected = DeviceDesc {
        name: second.name.clone(),
        d: map(&first.d),
        g: map(&first.g),
        s: map(&first.s),
        a: map(&first.a),
        b: map(&first.b),
        ..first.clone()
    };
    expected == *second
}

/// Net renaming of a mirrored device: the `nets` pairs, the crossed pairs and,
/// for the second device of a local pair, that pair's own nets.
fn net_map(symmetry: &SymmetryDesc, device: &str) -> BTreeMap<String, String> {
    let local = symmetry.local.iter().filter(|l| l.pair[1] == device).flat_map(|l| &l.nets);
    let mut nets = BTreeMap::new();
    for [a, b] in symmetry.nets.iter().chain(&symmetry.crossed).chain(local) {
        nets.insert(a.clone(), b.clone());
        nets.insert(b.clone(), a.clone());
    }
    nets
}

/// The band that a described device stands in.
fn band_of(device: &DeviceDesc) -> Band {
    if device.kind == "nmos" {
        Band::N
    } else {
        Band::R
    }
}

/// The second device of each mirror pair, about the cell's axis or locally, to the first.
fn partners(symmetry: &SymmetryDesc) -> BTreeMap<&str, &str> {
    let local = symmetry.local.iter().map(|l| &l.pair);
    symmetry.pairs.iter().chain(local).map(|[a, b]| (b.as_str(), a.as_str())).collect()
}

/// Device and net names of the symmetry and bound entries.
fn check_names(desc: &Desc) -> Result<()> {
    let name = &desc.name;
    let symmetry = &desc.symmetry;
    let known_device = |d: &String| desc.device.iter().any(|x| &x.name == d);
    let mut nets: Vec<&String> = desc.ports.iter().collect();
    for d in &desc.device {
        nets.extend([&d.d, &d.g, &d.s, &d.a, &d.b].into_iter().flatten());
    }

    let mut paired: Vec<&String> = Vec::new();
    for [a, b] in symmetry.pairs.iter().chain(symmetry.local.iter().map(|l| &l.pair)) {
        for d in [a, b] {
            if !known_device(d) {
                return Err(cell_error(name, format!("mirror pair names unknown device {d}")));
            }
            if paired.contains(&d) {
                return Err(cell_error(name, format!("{d} is in more than one mirror pair")));
            }
            paired.push(d);
        }
    }
    for l in &symmetry.local {
        if !known_device(&l.about) {
            return Err(cell_error(name, format!("pair {} {} is mirrored about unknown device {}", l.pair[0], l.pair[1], l.about)));
        }
        if l.pair.contains(&l.about) {
            return Err(cell_error(name, format!("pair {} {} is mirrored about one of its own devices", l.pair[0], l.pair[1])));
        }
    }
    let local_centred = symmetry.local.iter().flat_map(|l| &l.centred_nets);
    let axis_nets: Vec<&String> =
        symmetry.nets.iter().chain(&symmetry.crossed).flatten().chain(&symmetry.centred_nets).chain(local_centred).collect();
    for l in &symmetry.local {
        for n in l.nets.iter().flatten() {
            if !nets.contains(&n) {
                return Err(cell_error(name, format!("pair {} {} swaps unknown net {n}", l.pair[0], l.pair[1])));
            }
            if axis_nets.contains(&n) {
                return Err(cell_error(name, format!("net {n} of pair {} {} is also mirrored or centred", l.pair[0], l.pair[1])));
            }
        }
    }
    if let Some(d) = symmetry.centred.iter().find(|d| !known_device(d)) {
        return Err(cell_error(name, format!("centred names unknown device {d}")));
    }
    for [a, b] in &symmetry.matched {
        let (Some(first), Some(second)) = (desc.device.iter().find(|x| &x.name == a), desc.device.iter().find(|x| &x.name == b)) else {
            return Err(cell_error(name, format!("matched pair {a} {b} names an unknown device")));
        };
        if a == b {
            return Err(cell_error(name, format!("matched pair {a} {b} names one device twice")));
        }
        if paired.contains(&a) || paired.contains(&b) {
            return Err(cell_error(name, format!("matched pair {a} {b} shares a device with another pair")));
        }
        paired.extend([a, b]);
        let size = |d: &DeviceDesc| (d.kind.clone(), d.w.to_bits(), d.l.to_bits(), d.fingers, d.dummies, d.segments);
        if size(first) != size(second) {
            return Err(cell_error(name, format!("matched pair {a} {b} differs in type or size")));
        }
        let position = |n: &String| desc.device.iter().position(|x| &x.name == n).unwrap_or(0);
        let (from, to) = (position(a), position(b));
        if to < from || desc.device[from + 1..to].iter().any(|x| band_of(x) == band_of(first)) {
            return Err(cell_error(name, format!("{b} must follow {a} in its band, with no device between them")));
        }
    }

    if symmetry.crossed.len() > 1 {
        return Err(cell_error(name, "only one crossed net pair can cross at the cell's axis"));
    }
    for [a, b] in &symmetry.crossed {
        if a == b {
            return Err(cell_error(name, format!("crossed pair {a} {b} names one net twice")));
        }
        let mirrored = symmetry.nets.iter().flatten().chain(&symmetry.centred_nets);
        if let Some(n) = mirrored.into_iter().find(|n| *n == a || *n == b) {
            return Err(cell_error(name, format!("crossed net {n} is also mirrored or centred on one track")));
        }
    }
    if let Some(between) = &symmetry.crossed_between {
        if symmetry.crossed.is_empty() {
            return Err(cell_error(name, "crossed_between is given without a crossed pair"));
        }
        for n in between {
            if !nets.contains(&n) {
                return Err(cell_error(name, format!("crossed_between names unknown net {n}")));
            }
            if symmetry.crossed[0].contains(n) {
                return Err(cell_error(name, format!("crossed_between names the crossed net {n}")));
            }
        }
    }

    for bound in &desc.bound {
        if let Some(n) = bound.nets.iter().find(|n| !nets.contains(n)) {
            return Err(cell_error(name, format!("bound names unknown net {n}")));
        }
        if let Some(d) = bound.devices.iter().find(|d| !known_device(d)) {
            return Err(cell_error(name, format!("bound names unknown device {d}")));
        }
        if bound.nets.is_empty() || bound.devices.is_empty() {
            return Err(cell_error(name, "a bound needs nets and devices"));
        }
    }
    Ok(())
}

/// Ports with more than one terminal among the devices. A pin drawn on one NMOS gate would
/// leave the others apart, so such a port is reached from the channel and the router places its pin.
fn channel_ports(desc: &Desc, template: &Template) -> Vec<String> {
    let fixed = [&template.power, &template.ground, &template.bias_net];
    desc.ports
        .iter()
        .filter(|p| !fixed.contains(p))
        .filter(|p| {
            let uses = desc.device.iter().flat_map(|d| [&d.d, &d.g, &d.s, &d.a, &d.b]).flatten().filter(|n| n == p).count();
            uses > 1
        })
        .cloned()
        .collect()
}

fn synthesise(desc: &Desc, dims: &Dims, rules: &Rules, template: &Template) -> Result<(Layout, Report)> {
    let name = &desc.name;
    if !desc.outputs.is_empty() && desc.function.is_none() {
        return Err(cell_error(name, "a cell with outputs states its function"));
    }
    let fixed = Fixed {
        ground: template.ground.clone(),
        power: template.power.clone(),
        bias: template.bias_net.clone(),
        ports: desc.ports.clone(),
        channel_ports: channel_ports(desc, template),
    };
    check_names(desc)?;
    let partner = partners(&desc.symmetry);

    let mut devices: Vec<Device> = Vec::new();
    for d in &desc.device {
        let device = match partner.get(d.name.as_str()) {
            Some(first) => {
                let first_desc = desc.device.iter().find(|x| x.name == *first).ok_or_else(|| cell_error(name, format!("no device {first}")))?;
                let nets = net_map(&desc.symmetry, &d.name);
                if !mirror_of(first_desc, d, &nets) {
                    return Err(cell_error(name, format!("{} is not the mirror of {first}", d.name)));
                }
                // the copy keeps the first device's pins, so both gates must be reached alike
                if let (Some(a), Some(b)) = (&first_desc.g, &d.g) {
                    if fixed.channel_ports.contains(a) != fixed.channel_ports.contains(b) {
                        let (reached, pinned) = if fixed.channel_ports.contains(a) { (a, b) } else { (b, a) };
                        return Err(cell_error(
                            name,
                            format!("{} cannot be drawn as the mirror of {first}: port {reached} is reached from the channel and {pinned} has a pin", d.name),
                        ));
                    }
                }
                let drawn = devices.iter().find(|x| x.name == *first).ok_or_else(|| cell_error(name, format!("{first} must come before {}", d.name)))?;
                drawn.mirrored(&d.name, &nets, template.site)
            }
            // the second of a matched pair keeps its own nets and is drawn flipped
            None if desc.symmetry.matched.iter().any(|[_, b]| b == &d.name) => {
                draw_device(d, dims, rules, &fixed)?.mirrored(&d.name, &BTreeMap::new(), template.site)
            }
            None => draw_device(d, dims, rules, &fixed)?,
        };
        devices.push(device);
    }

    // channel between the highest device strip and the lowest resistor pad
    let n_top = devices.iter().filter(|d| d.band == Band::N).map(|d| d.reach_y).max().unwrap_or(dims.active_bottom);
    let r_bottom = devices
        .iter()
        .filter(|d| d.band == Band::R && !d.obstacle)
        .map(|d| d.reach_y)
        .min()
        .unwrap_or(template.height - dims.rail_half - rules.get("M1_e"));
    let (first_track, tracks) = dims.channel(n_top, r_bottom);
    if tracks < 1 {
        return Err(cell_error(name, "no routing track between the devices and the resistors"));
    }
    let channel = Channel { first_track, tracks, pitch: template.pitch };

    let mut model = Model::new(name, desc.solver.seed, desc.solver.rlimit);
    let symmetry = Symmetry {
        pairs: desc.symmetry.pairs.iter().map(|[a, b]| (a.clone(), b.clone())).collect(),
        centred: desc.symmetry.centred.clone(),
        local: desc.symmetry.local.iter().map(|l| (l.pair[0].clone(), l.pair[1].clone(), l.about.clone())).collect(),
        matched: desc.symmetry.matched.iter().map(|[a, b]| (a.clone(), b.clone())).collect(),
    };
    let placement = place::build(&mut model, &devices, &symmetry, template.max_sites)?;
    let drawn_pins: Vec<String> = devices.iter().flat_map(|d| d.pins.iter().map(|p| p.net.clone())).collect();
    let router_pins: Vec<String> = desc
        .ports
        .iter()
        .filter(|p| ![&template.power, &template.ground, &template.bias_net].contains(p) && !drawn_pins.contains(p))
        .cloned()
        .collect();
    let net_pairs: Vec<(String, String)> = desc.symmetry.nets.iter().map(|[a, b]| (a.clone(), b.clone())).collect();
    let crossed: Vec<(String, String)> = desc.symmetry.crossed.iter().map(|[a, b]| (a.clone(), b.clone())).collect();
    let spec = route::Spec {
        pins: router_pins,
        net_pairs: &net_pairs,
        centred_nets: &desc.symmetry.centred_nets,
        crossed: &crossed,
        crossed_at_axis: desc.symmetry.crossed_at == CrossedAt::Axis,
        crossed_between: desc.symmetry.crossed_between.as_deref(),
        local_centred: desc.symmetry.local.iter().flat_map(|l| l.centred_nets.iter().map(|n| (n.clone(), l.about.clone()))).collect(),
        bounds: desc.bound.iter().map(|b| (b.nets.clone(), b.devices.clone())).collect(),
        local_pairs: desc.symmetry.local.iter().flat_map(|l| l.nets.iter().map(|[a, b]| (a.clone(), b.clone()))).collect(),
        gate_drains: desc.device.iter().filter_map(|d| Some((d.g.clone()?, d.d.clone()?))).collect(),
    };
    let routing = route::build(&mut model, &placement, &devices, &channel, dims, rules, &spec)?;

    // fewest tracks, then least width, then least wire
    model.group("track count");
    let mut best = None;
    for count in 1..=channel.tracks {
        model.push();
        model.assert(&routing.tracks_used.eq(count));
        match model.check()? {
            Outcome::Sat(m) => {
                best = Some(m);
                break;
            }
            Outcome::Unsat => model.pop(),
        }
    }
    let mut best = best.ok_or_else(|| model.failure("unsat"))?;

    model.group("width");
    loop {
        let width = solver::value(&best, &placement.width);
        model.push();
        model.assert(&placement.width.lt(width));
        match model.check()? {
            Outcome::Sat(m) => best = m,
            Outcome::Unsat => {
                model.pop();
                break;
            }
        }
    }

    model.group("wire length");
    let mut low = 0;
    let mut high = solver::value(&best, &routing.wire);
    while low < high {
        let middle = (low + high) / 2;
        model.push();
        model.assert(&routing.wire.le(middle));
        match model.check()? {
            Outcome::Sat(m) => {
                high = solver::value(&m, &routing.wire);
                best = m;
            }
            Outcome::Unsat => {
                model.pop();
                low = middle + 1;
            }
        }
    }

    let width_sites = solver::value(&best, &placement.width);
    let columns: BTreeMap<String, i64> = placement.x.iter().map(|(k, v)| (k.clone(), solver::value(&best, v))).collect();
    let mut layout = frame(name, width_sites, template);
    layout.add(Layer::PSD, template.psd_band(layout.width), None);
    for device in &devices {
        let dx = columns[&device.name] * template.site;
        for s in &device.shapes {
            layout.shapes.push(Shape { layer: s.layer, rect: s.rect.shift(dx, 0), net: s.net.clone() });
        }
        for p in &device.pins {
            layout.add_pin(&p.net, p.layer, p.rect.shift(dx, 0));
        }
    }
    let (shapes, pins, problems) = route::draw(&routing, &best, &columns, &channel, dims, rules);
    if let Some(problem) = problems.first() {
        return Err(cell_error(name, problem.clone()));
    }
    layout.extend(shapes);
    for p in pins {
        layout.add_pin(&p.net, p.layer, p.rect);
    }
    let report = Report {
        devices: devices.iter().map(|d| format!("device {} column {} sites {}", d.name, columns[&d.name], d.sites)).collect(),
        trunks: route::trunk_lines(&routing, &best),
        channel_tracks: channel.tracks,
        tracks: solver::value(&best, &routing.tracks_used),
        wire: solver::value(&best, &routing.wire),
        width_sites,
        stats: Some(model.stats.clone()),
        access: Vec::new(),
    };
    Ok((layout, report))
}

/// Row cells abutted in rows; odd rows are mirrored and share the rail above.
fn slice(desc: &Desc, built: &BTreeMap<String, Layout>, template: &Template) -> Result<Layout> {
    let name = &desc.name;
    let h = template.height;
    let mut width = None;
    let mut instances = Vec::new();
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    let mut numbers: BTreeMap<String, usize> = BTreeMap::new();
    let mut owners: BTreeMap<String, String> = BTreeMap::new();
    let mut pins = Vec::new();
    let mut flat = Vec::new();
    let shared = [&template.power, &template.ground, &template.bias_net];
    for (row, cells) in desc.rows.iter().enumerate() {
        let flipped = row % 2 == 1;
        let y = if flipped { (row as Nm + 1) * h } else { row as Nm * h };
        let place = |r: &Rect, x: Nm| if flipped { Rect::new(r.x0 + x, y - r.y1, r.x1 + x, y - r.y0) } else { r.shift(x, y) };
        let mut x = 0;
        for cell in cells {
            let layout = built.get(cell).ok_or_else(|| cell_error(name, format!("{cell} is not built")))?;
            if !layout.row {
                return Err(cell_error(name, format!("{cell} is no row cell")));
            }
            // each port name is numbered in the order its cells come, so DLY1's AP and CM2CMOS's AP are AP0 and AP1
            let mut own: BTreeMap<String, String> = BTreeMap::new();
            for port in layout.pins.iter().map(|p| &p.net).filter(|n| !shared.contains(n)) {
                if !own.contains_key(port) {
                    let number = numbers.entry(port.clone()).or_insert(0);
                    let pin = format!("{port}{number}");
                    // eleven A and one A1 would both give A10
                    if let Some(other) = owners.insert(pin.clone(), cell.clone()) {
                        return Err(cell_error(name, format!("{port} of {cell} and a port of {other} would both be pin {pin}")));
                    }
                    own.insert(port.clone(), pin);
                    *number += 1;
                }
            }
            for p in layout.pins.iter().filter(|p| !shared.contains(&&p.net)) {
                pins.push(Pin { net: own[&p.net].clone(), layer: p.layer, rect: place(&p.rect, x) });
            }
            // nets as the slice's ports name them, so a pin's own metal joins its pin in the LEF;
            // inner nets get the instance's name, which no port has
            let index = count.entry(cell.clone()).or_insert(0);
            let renamed = |n: &String| {
                if shared.contains(&n) {
                    n.clone()
                } else {
                    own.get(n).cloned().unwrap_or_else(|| format!("{cell}{index}/{n}"))
                }
            };
            for s in layout.shapes.iter().filter(|s| matches!(s.layer, Layer::Metal1 | Layer::Metal2)) {
                flat.push(Shape { layer: s.layer, rect: place(&s.rect, x), net: s.net.as_ref().map(renamed) });
            }
            *index += 1;
            instances.push(Instance { cell: cell.clone(), x, y, flipped });
            x += layout.width;
        }
        if *width.get_or_insert(x) != x {
            return Err(cell_error(name, format!("row {row} is {x} nm wide, unlike the rows before it")));
        }
        // rails and bias line across the whole row
        let rail = template.rail_width / 2;
        let bias = template.bias_width / 2;
        let row_pins = [
            (&template.ground, Layer::Metal1, Rect::new(0, -rail, x, rail)),
            (&template.power, Layer::Metal1, Rect::new(0, h - rail, x, h + rail)),
            (&template.bias_net, Layer::Metal2, Rect::new(0, template.bias_y - bias, x, template.bias_y + bias)),
        ];
        for (net, layer, rect) in row_pins {
            pins.push(Pin { net: net.clone(), layer, rect: place(&rect, 0) });
        }
    }
    let width = width.ok_or_else(|| cell_error(name, "a slice needs rows"))?;
    let height = desc.rows.len() as Nm * h;
    let mut layout = Layout::new(name, width, height, false);
    layout.add(Layer::Boundary, Rect::new(0, 0, width, height), None);
    layout.instances = instances;
    for p in pins {
        layout.pins.push(p);
    }
    layout.flat = flat;
    Ok(layout)
}
