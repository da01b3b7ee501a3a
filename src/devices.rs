use crate::access;
use crate::error::{cell_error, Result};
use crate::geom::{round_up, Nm, Rect};
use crate::layout::{Layer, Pin, Shape};
use crate::rules::Rules;
use crate::template::Template;
use std::collections::BTreeMap;

/// Numbers derived once from the rules and the template.
#[derive(Clone, Debug)]
pub struct Dims {
    pub grid: Nm,
    pub site: Nm,
    pub height: Nm,
    pub rail_half: Nm,
    /// Metal1 wires and strips: wide enough to hold a Via1
    pub wire: Nm,
    pub via: Nm,
    pub via_side: Nm,
    pub via_end: Nm,
    pub m2_wire: Nm,
    pub m2_end: Nm,
    pub gate_y: Nm,
    pub active_bottom: Nm,
    pub active_top_limit: Nm,
    pub pin_length: Nm,
    pub keep_n: Nm,
    pub keep_r: Nm,
    pub bias_top: Nm,
    pub resistor_top_row: Nm,
    pub resistor_pitch: Nm,
    pub head_pad_half: (Nm, Nm),
    pub track_pitch: Nm,
    pub metal1_space: Nm,
    /// top of a PMOS active and its gates: under the n-tap strip and inside the pSD band
    pub pmos_top: Nm,
    /// lowest bottom of a PMOS active, inside the NWell and the pSD band
    pub pmos_bottom: Nm,
    /// least length of a Metal1 strip of width `wire`, by M1_d
    pub strip_length: Nm,
    /// lowest centre of a Via1 whose Metal2 clears the bias line
    pub spur_via: Nm,
    contact: Nm,
    contact_space: Nm,
    contact_enclosure: Nm,
    contact_endcap: Nm,
    channel_device_width: Nm,
}

fn even(value: Nm, grid: Nm) -> Nm {
    round_up(value, 2 * grid)
}

impl Dims {
    pub fn new(rules: &Rules, template: &Template) -> Dims {
        let r = |name: &str| rules.get(name);
        let grid = rules.grid();
        let via = r("V1_a");
        let wire = even(r("Cnt_a").max(via + 2 * r("V1_c")).max(r("M1_a")), grid);
        let m2_wire = even(r("Mn_a").max(via + 2 * r("Mn_c")), grid);
        let gate_y = template.bias_y;
        // gate pad under the active, Via1 included
        let gate_pad_half = wire / 2;
        let active_bottom = round_up(
            (gate_y + r("Cnt_a") / 2 + r("Cnt_e"))
                .max(gate_y + gate_pad_half + r("M1_b") - r("Cnt_c") + r("M1_c1"))
                .max(template.ptap_psd_half + r("pSD_d")),
            grid,
        );
        let rail_half = template.rail_width / 2;
        let keep_n = round_up([r("Act_b"), r("Gat_b"), r("M1_b"), r("Mn_b")].into_iter().max().unwrap() / 2, grid);
        let keep_r = round_up(
            [r("Sal_b"), r("EXTB_b"), r("Gat_b"), r("M1_b"), r("Mn_b")].into_iter().max().unwrap() / 2,
            grid,
        );
        let head_pad_half = (r("Cnt_a") / 2 + r("M1_c1"), r("Cnt_a") / 2 + r("M1_c1"));
        let head_pad_half = fit_area(head_pad_half, r("M1_d"), grid);
        let poly_half = r("Rppd_a") / 2;
        let outer = r("Rppd_d").max(r("Sal_c"));
        // top rppd row: clear of the VDD rail, the n-tap strip, the pSD band's
        // end and the mirrored row's blocks
        let top = [
            template.height - rail_half - r("M1_e") - head_pad_half.1,
            template.height - template.tap_strip / 2 - r("Sal_d") - r("Sal_c") - poly_half,
            template.psd_top() - r("Rppd_b") - poly_half,
            template.height - r("EXTB_b") / 2 - outer - poly_half,
            template.height - r("Sal_b") / 2 - r("Sal_c") - poly_half,
        ]
        .into_iter()
        .min()
        .unwrap();
        // One SalBlock and one EXTBlock cover both rows, so their pitch is
        // set by the poly and the head pads, not by Sal_b or EXTB_b.
        let resistor_pitch = [
            r("Rppd_a") + r("Gat_b"),
            2 * head_pad_half.1 + r("M1_b"),
        ]
        .into_iter()
        .max()
        .unwrap();
        let ntap_bottom = template.height - template.tap_strip / 2;
        let pmos_top = [
            template.psd_top() - r("pSD_c"),
            template.psd_top() - r("pSD_i"),
            ntap_bottom - r("Act_b"),
            ntap_bottom - r("Gat_d") - r("Gat_c"),
        ]
        .into_iter()
        .min()
        .unwrap();
        Dims {
            grid,
            site: template.site,
            height: template.height,
            rail_half,
            wire,
            via,
            via_side: r("V1_c"),
            via_end: r("V1_c1"),
            m2_wire,
            // the deck values hold no endcap for Metal2 over Via1; Vn_c1 is the same endcap one level up
            m2_end: r("Vn_c1"),
            gate_y,
            active_bottom,
            active_top_limit: template.nwell_y - r("NW_d"),
            pin_length: template.pin_min_length,
            keep_n,
            keep_r,
            bias_top: template.bias_y + template.bias_width / 2,
            resistor_top_row: top - top.rem_euclid(grid),
            resistor_pitch: round_up(resistor_pitch, grid),
            head_pad_half,
            track_pitch: template.pitch,
            metal1_space: r("M1_b"),
            pmos_top: crate::geom::round_down(pmos_top, grid),
            strip_length: round_up(r("M1_d") * 1000 / wire + 1, grid),
            spur_via: round_up(template.bias_y + template.bias_width / 2 + r("Mn_b") + via / 2 + r("Vn_c1"), grid),
            pmos_bottom: template.nwell_y + r("NW_c").max(r("pSD_c")).max(r("pSD_i")),
            contact: r("Cnt_a"),
            contact_space: r("Cnt_b"),
            contact_enclosure: r("Cnt_c"),
            contact_endcap: r("M1_c1"),
            channel_device_width: template.channel_device_width,
        }
    }

    /// Contact rows on an NMOS of width w: count, bottom of the lowest
    /// contact and centre of the highest.
    pub fn contact_rows(&self, w: Nm) -> (i64, Nm, Nm) {
        self.contact_stack(self.active_bottom, w)
    }

    /// The same for an active of width w from `bottom` up.
    pub fn contact_stack(&self, bottom: Nm, w: Nm) -> (i64, Nm, Nm) {
        let step = self.contact + self.contact_space;
        let count = ((w - 2 * self.contact_enclosure + self.contact_space) / step).max(1);
        let stack = count * self.contact + (count - 1) * self.contact_space;
        let c0 = bottom + (w - stack) / 2;
        let c0 = c0 - c0.rem_euclid(self.grid);
        (count, c0, c0 + (count - 1) * step + self.contact / 2)
    }

    /// Top of the source and drain strips of an NMOS of width w, its Via1 pad included,
    /// and long enough for M1_d.
    pub fn strip_top(&self, w: Nm) -> Nm {
        let (_, _, top_contact) = self.contact_rows(w);
        let top = (top_contact + self.contact / 2 + self.contact_endcap).max(self.strip_via(w) + self.via / 2 + self.via_end);
        top.max(self.strip_bottom(w) + self.strip_length)
    }

    pub fn strip_bottom(&self, w: Nm) -> Nm {
        let (_, c0, _) = self.contact_rows(w);
        c0 - self.contact_endcap
    }

    /// Centre of the Via1 on an NMOS strip: on the top contact, or above it
    /// where a single contact row leaves no via endcap below or a narrow
    /// device would bring the spur's Metal2 within Mn_b of the bias line.
    pub fn strip_via(&self, w: Nm) -> Nm {
        let (_, _, top_contact) = self.contact_rows(w);
        let endcap = self.strip_bottom(w) + self.via_end + self.via / 2;
        top_contact.max(endcap).max(self.spur_via)
    }

    /// Bottom of the lowest head pad of the rppd rows.
    pub fn resistor_bottom(&self) -> Nm {
        self.resistor_top_row - self.resistor_pitch - self.head_pad_half.1
    }

    /// First track and track count of the channel between Metal1 reaching up
    /// to n_top and pads reaching down to r_bottom.
    pub fn channel(&self, n_top: Nm, r_bottom: Nm) -> (i64, i64) {
        let half = self.wire / 2;
        let first = (n_top + self.metal1_space + half + self.track_pitch - 1).div_euclid(self.track_pitch);
        let last = (r_bottom - self.metal1_space - half).div_euclid(self.track_pitch);
        (first, (last - first + 1).max(0))
    }

    /// The channel over the template's tallest device, below two rppd rows.
    pub fn template_channel(&self) -> (i64, i64) {
        self.channel(self.strip_top(self.channel_device_width), self.resistor_bottom())
    }

    /// Centre of the local Metal2 column.
    pub fn column_x(&self, column: i64) -> Nm {
        self.site / 2 + column * self.site
    }

    /// Half extents of a Metal1 pad round a Via1, the long side along x.
    pub fn via_pad_half(&self) -> (Nm, Nm) {
        (self.via / 2 + self.via_end, self.via / 2 + self.via_side)
    }
}

/// Grows the x half-extent until the pad meets the least area.
fn fit_area(half: (Nm, Nm), area: Nm, grid: Nm) -> (Nm, Nm) {
    let (mut hx, hy) = half;
    // area is in nm^2 scaled by 1e6 from um^2: the rule value 0.09 was read as 90 "nm"
    let need = area * 1000;
    while 4 * hx * hy < need {
        hx += grid;
    }
    (hx, hy)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Band {
    N,
    R,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Reach {
    /// a Metal2 spur up to the net's trunk
    Up,
    /// a Metal2 spur down to the net's trunk
    Down,
    /// a Metal2 spur down onto the bias line
    Bias,
}

#[derive(Clone, Debug)]
pub struct Terminal {
    pub net: String,
    pub column: i64,
    pub y: Nm,
    pub reach: Reach,
}

#[derive(Clone, Debug)]
pub struct Device {
    pub name: String,
    pub band: Band,
    pub sites: i64,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub terminals: Vec<Terminal>,
    /// top of the highest Metal1 that reaches up (n band) or bottom of the lowest pad (r band)
    pub reach_y: Nm,
    /// an NWell-band device that the channel's upper tracks must pass by, as a PMOS
    pub obstacle: bool,
}

impl Device {
    /// The mirror image within its own box, nets renamed by `nets`.
    pub fn mirrored(&self, name: &str, nets: &BTreeMap<String, String>, site: Nm) -> Device {
        let axis2 = self.sites * site;
        let rename = |n: &String| nets.get(n).cloned().unwrap_or_else(|| n.clone());
        Device {
            name: name.to_string(),
            band: self.band,
            sites: self.sites,
            shapes: self
                .shapes
                .iter()
                .map(|s| Shape { layer: s.layer, rect: s.rect.mirror_x(axis2), net: s.net.as_ref().map(rename) })
                .collect(),
            pins: self
                .pins
                .iter()
                .map(|p| Pin { net: rename(&p.net), layer: p.layer, rect: p.rect.mirror_x(axis2) })
                .collect(),
            terminals: self
                .terminals
                .iter()
                .map(|t| Terminal { net: rename(&t.net), column: self.sites - 1 - t.column, y: t.y, reach: t.reach })
                .collect(),
            reach_y: self.reach_y,
            obstacle: self.obstacle,
        }
    }
}

#[derive(Clone, Debug)]
pub struct MosSpec {
    pub name: String,
    pub w: Nm,
    pub l: Nm,
    pub fingers: i64,
    pub source_first: bool,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub dummies: i64,
}

/// Nets that the device wires itself: the ground rail, the power rail and the bias line.
#[derive(Clone, Debug)]
pub struct Fixed {
    pub ground: String,
    pub power: String,
    pub bias: String,
    pub ports: Vec<String>,
    /// ports with more than one terminal in the cell, so NMOS gates on them are reached from the channel
    pub channel_ports: Vec<String>,
}

struct Shapes {
    shapes: Vec<Shape>,
}

impl Shapes {
    fn add(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape { layer, rect, net: Some(net.to_string()) });
    }
}

/// An NMOS in the n band, drawn finger by finger with its gate contacts
/// on the bias-line row below the active.
pub fn mos(spec: &MosSpec, dims: &Dims, rules: &Rules, fixed: &Fixed) -> Result<Device> {
    let r = |name: &str| rules.get(name);
    let fail = |what: String| cell_error(&spec.name, what);
    if spec.w < r("Act_a").max(r("Cnt_a") + 2 * r("Cnt_c")) || spec.l < r("Gat_a") || spec.fingers < 1 {
        return Err(fail(format!("w {} nm, l {} nm or {} fingers below the rules", spec.w, spec.l, spec.fingers)));
    }
    let ya = dims.active_bottom;
    let yb = ya + spec.w;
    if yb > dims.active_top_limit {
        return Err(fail(format!("w {} nm does not fit below the NWell band", spec.w)));
    }

    // column nets, dummies outermost
    // The dummies carry on the fingers' source and drain alternation with their gates on ground, so
    // the two are drawn alike and neither has all four terminals on ground, which the kit's LVS deck
    // leaves out of its extraction.
    let gates = spec.fingers + 2 * spec.dummies;
    let columns: Vec<String> = (-spec.dummies..=spec.fingers + spec.dummies)
        .map(|f| if (f.rem_euclid(2) == 0) == spec.source_first { spec.source.clone() } else { spec.drain.clone() })
        .collect();
    let mut gate_nets: Vec<String> = vec![fixed.ground.clone(); spec.dummies as usize];
    gate_nets.extend(std::iter::repeat(spec.gate.clone()).take(spec.fingers as usize));
    gate_nets.extend(std::iter::repeat(fixed.ground.clone()).take(spec.dummies as usize));

    let down = |net: &str| net == fixed.ground;
    let has_down = columns.iter().any(|n| down(n));
    let gate_pad = dims.via_pad_half();
    let gate_pad = fit_area(gate_pad, r("M1_d"), dims.grid);
    let mut pitch = spec.l + r("Cnt_a") + 2 * r("Cnt_f");
    if has_down {
        pitch = pitch.max(dims.wire + 2 * gate_pad.0 + 2 * r("M1_b"));
    }
    // a gate that carries a pin or a spur sits on a Metal2 track, half a pitch from its columns
    let pin_gate = fixed.ports.contains(&spec.gate) && spec.gate != fixed.bias && !fixed.channel_ports.contains(&spec.gate);
    let pitch = round_up(pitch, if pin_gate || internal(&spec.gate, fixed) { 2 * dims.site } else { dims.site });
    let span = pitch * gates;
    let reach = r("Cnt_a") / 2 + r("Cnt_c");
    let left = dims.keep_n + reach;
    // first column on a Metal2 track
    let first = round_up(left - dims.site / 2, dims.site) + dims.site / 2;
    let last = first + span;
    let sites = round_up(last + reach + dims.keep_n, dims.site) / dims.site;
    let column_x = |i: i64| first + i * pitch;

    let mut out = Shapes { shapes: Vec::new() };
    let mut terminals = Vec::new();
    let mut pins = Vec::new();

    out.add(Layer::Activ, Rect::new(first - reach, ya, last + reach, yb), &spec.source);
    let extension = pitch / 2 - spec.l / 2 + reach;
    if extension < r("Act_c") {
        return Err(fail("source and drain shorter than Act_c".into()));
    }

    // contacts and strips
    let step = r("Cnt_a") + r("Cnt_b");
    let (count, c0, _) = dims.contact_rows(spec.w);
    let strip_top = dims.strip_top(spec.w);
    let via_y = dims.strip_via(spec.w);
    let mut reach_y = 0;
    for (i, net) in columns.iter().enumerate() {
        let x = column_x(i as i64);
        for k in 0..count {
            let y = c0 + k * step;
            out.add(Layer::Cont, Rect::new(x - r("Cnt_a") / 2, y, x + r("Cnt_a") / 2, y + r("Cnt_a")), net);
        }
        let bottom = dims.strip_bottom(spec.w);
        if down(net) {
            out.add(Layer::Metal1, Rect::new(x - dims.wire / 2, 0, x + dims.wire / 2, strip_top), net);
        } else if net == &fixed.power {
            return Err(fail("an NMOS terminal on the power net".into()));
        } else {
            out.add(Layer::Metal1, Rect::new(x - dims.wire / 2, bottom, x + dims.wire / 2, strip_top), net);
            out.add(Layer::Via1, Rect::centred(x, via_y, dims.via, dims.via), net);
            terminals.push(Terminal { net: net.clone(), column: (x - dims.site / 2) / dims.site, y: via_y, reach: Reach::Up });
        }
        reach_y = reach_y.max(strip_top);
    }

    // gates and their contacts on the bias-line row
    let poly_half = (spec.l / 2).max(r("Cnt_a") / 2 + r("Cnt_d"));
    let contact_half = r("Cnt_a") / 2 + r("Cnt_d");
    let mut bar: BTreeMap<String, (Nm, Nm)> = BTreeMap::new();
    for (g, net) in gate_nets.iter().enumerate() {
        let gx = column_x(g as i64) + pitch / 2;
        out.add(Layer::GatPoly, Rect::new(gx - spec.l / 2, ya - r("Gat_c"), gx + spec.l / 2, yb + r("Gat_c")), net);
        out.add(
            Layer::GatPoly,
            Rect::new(gx - poly_half, dims.gate_y - contact_half, gx + poly_half, (ya - r("Gat_c")).max(dims.gate_y + contact_half)),
            net,
        );
        out.add(Layer::Cont, Rect::centred(gx, dims.gate_y, r("Cnt_a"), r("Cnt_a")), net);
        let pad = Rect::centred(gx, dims.gate_y, 2 * gate_pad.0, 2 * gate_pad.1);
        out.add(Layer::Metal1, pad, net);
        if net == &fixed.bias {
            out.add(Layer::Via1, Rect::centred(gx, dims.gate_y, dims.via, dims.via), net);
        } else if down(net) {
            out.add(Layer::Metal1, Rect::new(gx - dims.wire / 2, 0, gx + dims.wire / 2, dims.gate_y), net);
        } else {
            let entry = bar.entry(net.clone()).or_insert((gx, gx));
            entry.0 = entry.0.min(gx);
            entry.1 = entry.1.max(gx);
        }
    }
    for (net, (x0, x1)) in &bar {
        // the bar joins the gates on the row that ground columns cross on their way to the rail
        let crossed = columns.iter().enumerate().any(|(i, n)| {
            let x = column_x(i as i64);
            down(n) && *x0 < x && x < *x1
        });
        if crossed {
            return Err(fail(format!("the gates of {net} would be joined across a {} column", fixed.ground)));
        }
        out.add(Layer::Metal1, Rect::new(x0 - gate_pad.0, dims.gate_y - gate_pad.1, x1 + gate_pad.0, dims.gate_y + gate_pad.1), net);
        // pin strip down from the gate nearest the device's middle
        let middle = (first + last) / 2;
        let candidates: Vec<Nm> = gate_nets
            .iter()
            .enumerate()
            .filter(|(_, n)| *n == net)
            .map(|(g, _)| column_x(g as i64) + pitch / 2)
            .collect();
        let gx = *candidates.iter().min_by_key(|x| ((*x - middle).abs(), **x)).unwrap();
        if internal(net, fixed) {
            let lead = gate_lead(&spec.name, net, gx, pitch, dims, rules)?;
            reach_y = reach_y.max(lead.top);
            terminals.push(lead.terminal);
            for (layer, rect) in lead.shapes {
                out.add(layer, rect, net);
            }
            continue;
        }
        // Under the bias line no Metal2 patch of minimum area fits both up and down the track,
        // so the pin leads up over the finger to the lowest access point above it that has room.
        let access_y = access::AccessRules::new(rules, dims.site, dims.track_pitch, dims.height).lowest_above(dims.bias_top);
        let (lead, pad) = lead_up(&spec.name, net, gx, pitch, access_y, dims, rules)?;
        let pin = Rect::new(pad.x0.min(lead.x0), lead.y0, pad.x1.max(lead.x1), pad.y1);
        reach_y = reach_y.max(pin.y1);
        pins.push(Pin { net: net.clone(), layer: Layer::Metal1, rect: pin });
        out.add(Layer::Metal1, pin, net);
    }

    Ok(Device {
        name: spec.name.clone(),
        band: Band::N,
        sites,
        shapes: out.shapes,
        pins,
        terminals,
        reach_y,
        obstacle: false,
    })
}

/// A PMOS in the NWell band, drawn finger by finger up against the n-tap strip,
/// with its gate contacts on a row of their own below the active. Power
/// columns run up to the rail; every other column and the gate bar reach down
/// to the channel through a Via1 and a Metal2 spur.
pub fn pmos(spec: &MosSpec, dims: &Dims, rules: &Rules, fixed: &Fixed) -> Result<Device> {
    let r = |name: &str| rules.get(name);
    let fail = |what: String| cell_error(&spec.name, what);
    if spec.w < r("Act_a").max(r("Cnt_a") + 2 * r("Cnt_c")) || spec.l < r("Gat_a") || spec.fingers < 1 {
        return Err(fail(format!("w {} nm, l {} nm or {} fingers below the rules", spec.w, spec.l, spec.fingers)));
    }
    if spec.dummies != 0 {
        return Err(fail("a PMOS is drawn without dummies".into()));
    }
    for net in [&spec.drain, &spec.source, &spec.gate] {
        if net == &fixed.ground || net == &fixed.bias {
            return Err(fail(format!("a PMOS terminal on {net}")));
        }
    }
    if spec.gate == fixed.power {
        return Err(fail("a PMOS gate on the power net is not drawn".into()));
    }
    let yb = dims.pmos_top;
    let ya = yb - spec.w;
    if ya < dims.pmos_bottom {
        return Err(fail(format!("w {} nm does not fit in the NWell band", spec.w)));
    }

    let columns: Vec<&String> = (0..=spec.fingers)
        .map(|f| if (f % 2 == 0) == spec.source_first { &spec.source } else { &spec.drain })
        .collect();
    let up = |net: &str| net == fixed.power;

    // every gate carries a spur, so the gates sit on Metal2 tracks between the columns
    let pitch = round_up(spec.l + r("Cnt_a") + 2 * r("Cnt_f"), 2 * dims.site);
    let reach = r("Cnt_a") / 2 + r("Cnt_c");
    let first = round_up(dims.keep_r + reach - dims.site / 2, dims.site) + dims.site / 2;
    let last = first + pitch * spec.fingers;
    let sites = round_up(last + reach + dims.keep_r, dims.site) / dims.site;
    let column_x = |i: i64| first + i * pitch;
    if pitch / 2 - spec.l / 2 + reach < r("Act_c") {
        return Err(fail("source and drain shorter than Act_c".into()));
    }

    let mut out = Shapes { shapes: Vec::new() };
    let mut terminals = Vec::new();
    out.add(Layer::Activ, Rect::new(first - reach, ya, last + reach, yb), &spec.source);

    // contacts centred in the active, the via on the lowest
    let step = r("Cnt_a") + r("Cnt_b");
    let (count, c0, top_contact) = dims.contact_stack(ya, spec.w);
    let low_contact = c0 + r("Cnt_a") / 2;
    // a short strip grows down, away from the rail, to meet M1_d
    let strip_top = (top_contact + r("Cnt_a") / 2 + r("M1_c1")).max(low_contact + dims.via / 2 + dims.via_end);
    let strip_bottom = (c0 - r("M1_c1")).min(low_contact - dims.via / 2 - dims.via_end).min(strip_top - dims.strip_length);
    if strip_top + r("M1_b") > dims.height - dims.rail_half {
        return Err(fail(format!("w {} nm: the drain strips come within M1_b of the power rail", spec.w)));
    }
    for (i, net) in columns.iter().enumerate() {
        let x = column_x(i as i64);
        for k in 0..count {
            let y = c0 + k * step;
            out.add(Layer::Cont, Rect::new(x - r("Cnt_a") / 2, y, x + r("Cnt_a") / 2, y + r("Cnt_a")), net);
        }
        if up(net) {
            out.add(Layer::Metal1, Rect::new(x - dims.wire / 2, c0 - r("M1_c1"), x + dims.wire / 2, dims.height), net);
            continue;
        }
        out.add(Layer::Metal1, Rect::new(x - dims.wire / 2, strip_bottom, x + dims.wire / 2, strip_top), net);
        out.add(Layer::Via1, Rect::centred(x, low_contact, dims.via, dims.via), net);
        terminals.push(Terminal { net: (*net).clone(), column: (x - dims.site / 2) / dims.site, y: low_contact, reach: Reach::Down });
    }

    // gate row below the active, clear of the strips' via pads
    let gate_pad = fit_area(dims.via_pad_half(), r("M1_d"), dims.grid);
    let gate_y = (ya - r("Cnt_e") - r("Cnt_a") / 2).min(strip_bottom - r("M1_b") - gate_pad.1);
    let gate_y = crate::geom::round_down(gate_y, dims.grid);
    let poly_half = (spec.l / 2).max(r("Cnt_a") / 2 + r("Cnt_d"));
    let contact_half = r("Cnt_a") / 2 + r("Cnt_d");
    let gates: Vec<Nm> = (0..spec.fingers).map(|g| column_x(g) + pitch / 2).collect();
    for &gx in &gates {
        out.add(Layer::GatPoly, Rect::new(gx - spec.l / 2, ya - r("Gat_c"), gx + spec.l / 2, yb + r("Gat_c")), &spec.gate);
        out.add(
            Layer::GatPoly,
            Rect::new(gx - poly_half, gate_y - contact_half, gx + poly_half, (ya - r("Gat_c")).max(gate_y + contact_half)),
            &spec.gate,
        );
        out.add(Layer::Cont, Rect::centred(gx, gate_y, r("Cnt_a"), r("Cnt_a")), &spec.gate);
    }
    let (g0, g1) = (gates[0], gates[gates.len() - 1]);
    out.add(Layer::Metal1, Rect::new(g0 - gate_pad.0, gate_y - gate_pad.1, g1 + gate_pad.0, gate_y + gate_pad.1), &spec.gate);
    let middle = (first + last) / 2;
    let gx = *gates.iter().min_by_key(|x| ((*x - middle).abs(), **x)).unwrap();
    out.add(Layer::Via1, Rect::centred(gx, gate_y, dims.via, dims.via), &spec.gate);
    terminals.push(Terminal { net: spec.gate.clone(), column: (gx - dims.site / 2) / dims.site, y: gate_y, reach: Reach::Down });

    Ok(Device {
        name: spec.name.clone(),
        band: Band::R,
        sites,
        shapes: out.shapes,
        pins: Vec::new(),
        terminals,
        reach_y: gate_y - gate_pad.1,
        obstacle: true,
    })
}

/// A gate net reached from the channel: neither a pinned port, the bias net nor ground.
fn internal(net: &str, fixed: &Fixed) -> bool {
    let port = fixed.ports.iter().any(|p| p == net) && !fixed.channel_ports.iter().any(|g| g == net);
    !port && net != fixed.bias && net != fixed.ground
}

struct Lead {
    shapes: Vec<(Layer, Rect)>,
    terminal: Terminal,
    top: Nm,
}

/// Metal1 from a gate pad up between the finger's source and drain strips to the pad of a
/// Via1 centred at `via_y`: the lead and the pad.
fn lead_up(device: &str, net: &str, gx: Nm, pitch: Nm, via_y: Nm, dims: &Dims, rules: &Rules) -> Result<(Rect, Rect)> {
    let half = dims.wire / 2;
    // long side along y, so the via sits between the strips
    let pad = (dims.via / 2 + dims.via_side, dims.via / 2 + dims.via_end);
    let lead_half = half.max(pad.0);
    let gap = pitch / 2 - half - lead_half;
    if gap < rules.get("M1_b") {
        return Err(cell_error(
            device,
            format!("the gate lead of {net} comes {gap} nm from the neighbouring strips, under M1_b"),
        ));
    }
    Ok((Rect::new(gx - half, dims.gate_y, gx + half, via_y), Rect::centred(gx, via_y, 2 * pad.0, 2 * pad.1)))
}

/// Metal1 lead from a gate pad up between the finger's source and drain strips
/// to a Via1 high enough that its Metal2 spur clears the bias line.
fn gate_lead(device: &str, net: &str, gx: Nm, pitch: Nm, dims: &Dims, rules: &Rules) -> Result<Lead> {
    let m2_gap = pitch / 2 - dims.m2_wire;
    if m2_gap < rules.get("Mn_b") {
        return Err(cell_error(device, format!("the gate spur of {net} comes {m2_gap} nm from the strips' spurs, under Mn_b")));
    }

    let via_y = dims.spur_via;
    let (lead, via_pad) = lead_up(device, net, gx, pitch, via_y, dims, rules)?;
    Ok(Lead {
        shapes: vec![
            (Layer::Metal1, lead),
            (Layer::Metal1, via_pad),
            (Layer::Via1, Rect::centred(gx, via_y, dims.via, dims.via)),
        ],
        // the spur meets other spurs exactly as a strip's spur does, so it reaches up like one
        terminal: Terminal { net: net.to_string(), column: (gx - dims.site / 2) / dims.site, y: via_y, reach: Reach::Up },
        top: via_pad.y1,
    })
}

#[derive(Clone, Debug)]
pub struct ResistorSpec {
    pub name: String,
    pub w: Nm,
    pub l: Nm,
    pub segments: i64,
    pub a: String,
    pub b: String,
}

/// An rppd load of straight segments over the NWell band: one row, or two rows
/// joined at the inner end, segments sharing their contacted junctions.
pub fn rppd(spec: &ResistorSpec, dims: &Dims, rules: &Rules, fixed: &Fixed) -> Result<Device> {
    let r = |name: &str| rules.get(name);
    let fail = |what: String| cell_error(&spec.name, what);
    // the rows' pitch and the top row are drawn for a body exactly Rppd_a wide
    if spec.w != r("Rppd_a") {
        return Err(fail(format!("w {} nm: an rppd load is drawn {} nm wide (Rppd_a)", spec.w, r("Rppd_a"))));
    }
    if spec.l < r("Rppd_e").max(r("Sal_a")) || spec.segments < 1 {
        return Err(fail(format!("l {} nm or {} segments below the rules", spec.l, spec.segments)));
    }
    let rows = if spec.segments >= 2 && spec.segments % 2 == 0 { 2 } else { 1 };
    let per_row = spec.segments / rows;
    let head = r("Cnt_d") + r("Cnt_a") + r("Rppd_c");
    let junction = 2 * r("Rppd_c") + r("Cnt_a");
    let poly_length = 2 * head + per_row * spec.l + (per_row - 1) * junction;
    let outer = r("Rppd_d").max(r("Sal_c"));
    let (pad_hx, pad_hy) = dims.head_pad_half;
    let (via_hx, _) = dims.via_pad_half();

    let poly_x0 = dims.keep_r + r("Rppd_d");
    let poly_x1 = poly_x0 + poly_length;
    // outer heads reach out to a Metal2 column for their spur
    let left_contact = poly_x0 + r("Cnt_d") + r("Cnt_a") / 2;
    let right_contact = poly_x1 - r("Cnt_d") - r("Cnt_a") / 2;
    let left_column = crate::geom::round_down(left_contact - dims.site / 2, dims.site) + dims.site / 2;
    let right_column = round_up(right_contact - dims.site / 2, dims.site) + dims.site / 2;
    let left_column = if left_column - via_hx < dims.keep_r { left_column + dims.site } else { left_column };
    let right_edge = (poly_x1 + r("Rppd_d")).max(right_column + via_hx) + dims.keep_r;
    let sites = round_up(right_edge, dims.site) / dims.site;

    let half = spec.w / 2;
    let top_y = dims.resistor_top_row;
    let bottom_y = top_y - dims.resistor_pitch;
    let row_y: Vec<Nm> = if rows == 2 { vec![top_y, bottom_y] } else { vec![bottom_y] };

    let mut out = Shapes { shapes: Vec::new() };
    let mut terminals = Vec::new();
    let inner = |k: i64| format!("{}_{}", spec.name, k);

    let bodies: Vec<Nm> = (0..per_row).map(|k| poly_x0 + head + k * (spec.l + junction)).collect();
    for &cy in &row_y {
        out.add(Layer::GatPoly, Rect::new(poly_x0, cy - half, poly_x1, cy + half), &inner(0));
        out.add(Layer::PSD, Rect::new(poly_x0 - r("Rppd_b"), cy - half - r("Rppd_b"), poly_x1 + r("Rppd_b"), cy + half + r("Rppd_b")), &inner(0));
        for &body_x0 in &bodies {
            out.add(Layer::PolyRes, Rect::new(body_x0, cy - half, body_x0 + spec.l, cy + half), &inner(0));
        }
    }

    // one EXTBlock over both rows, and one SalBlock a segment column
    let (low, high) = (row_y[row_y.len() - 1], row_y[0]);
    out.add(
        Layer::ExtBlock,
        Rect::new(poly_x0 - r("Rppd_d"), low - half - outer, poly_x1 + r("Rppd_d"), high + half + outer),
        &inner(0),
    );
    for &body_x0 in &bodies {
        out.add(
            Layer::SalBlock,
            Rect::new(body_x0, low - half - r("Sal_c"), body_x0 + spec.l, high + half + r("Sal_c")),
            &inner(0),
        );
    }

    // contacts in series order: first row left to right, second row back
    let xs: Vec<Nm> = (0..=per_row)
        .map(|k| {
            if k == 0 {
                left_contact
            } else if k == per_row {
                right_contact
            } else {
                poly_x0 + head + k * spec.l + (k - 1) * junction + r("Rppd_c") + r("Cnt_a") / 2
            }
        })
        .collect();
    let mut order: Vec<(Nm, Nm)> = xs.iter().map(|&x| (x, row_y[0])).collect();
    if rows == 2 {
        order.extend(xs.iter().rev().skip(1).map(|&x| (x, bottom_y)));
    }
    let last = order.len() - 1;
    let mut named: Vec<(Nm, Nm, String)> = Vec::new();
    for (i, (x, y)) in order.iter().enumerate() {
        let net = if i == 0 {
            spec.a.clone()
        } else if i == last {
            spec.b.clone()
        } else {
            inner(i as i64)
        };
        named.push((*x, *y, net));
    }
    if rows == 2 {
        // the inner end of the second row shares the first row's last node
        let join = named.iter().find(|c| c.1 == top_y && c.0 == right_contact).unwrap().2.clone();
        named.push((right_contact, bottom_y, join.clone()));
        out.add(
            Layer::Metal1,
            Rect::new(right_contact - dims.wire / 2, bottom_y, right_contact + dims.wire / 2, top_y),
            &join,
        );
    }

    let mut reach_y = Nm::MAX;
    for (cx, cy, net) in &named {
        out.add(Layer::Cont, Rect::centred(*cx, *cy, r("Cnt_a"), r("Cnt_a")), net);
        let pad = Rect::centred(*cx, *cy, 2 * pad_hx, 2 * pad_hy);
        out.add(Layer::Metal1, pad, net);
        reach_y = reach_y.min(pad.y0);
        let outer_head = *cx == left_contact || *cx == right_contact;
        let end = *net == spec.a || *net == spec.b;
        if !(outer_head && end) {
            continue;
        }
        if *net == fixed.power {
            if *cy != top_y && rows == 2 {
                return Err(fail("the power end must be on the top row".into()));
            }
            out.add(Layer::Metal1, Rect::new(cx - dims.wire / 2, *cy, cx + dims.wire / 2, dims.height), net);
            continue;
        }
        let column_x = if *cx == left_contact { left_column } else { right_column };
        let reach_kind = if *net == fixed.bias { Reach::Bias } else { Reach::Down };
        if rows == 2 && *cy == top_y {
            return Err(fail(format!("net {net} on the top row cannot reach the channel")));
        }
        out.add(
            Layer::Metal1,
            Rect::new(column_x.min(*cx) - via_hx, cy - pad_hy, column_x.max(*cx) + via_hx, cy + pad_hy),
            net,
        );
        out.add(Layer::Via1, Rect::centred(column_x, *cy, dims.via, dims.via), net);
        terminals.push(Terminal { net: net.clone(), column: (column_x - dims.site / 2) / dims.site, y: *cy, reach: reach_kind });
    }

    Ok(Device { name: spec.name.clone(), band: Band::R, sites, shapes: out.shapes, pins: Vec::new(), terminals, reach_y, obstacle: false })
}

/// A column of tap Activ from a rail's strip to end_y, contacted along its
/// length, clear of the strip's own contact, and strapped to the rail on Metal1.
pub fn tap_column(cx: Nm, rail_y: Nm, end_y: Nm, net: &str, width: Nm, rules: &Rules) -> Vec<Shape> {
    let r = |name: &str| rules.get(name);
    let shape = |layer: Layer, rect: Rect| Shape { layer, rect, net: Some(net.to_string()) };
    let dir = if end_y > rail_y { 1 } else { -1 };
    let step = r("Cnt_a") + r("Cnt_b");
    let mut shapes = vec![shape(Layer::Activ, Rect::new(cx - width / 2, rail_y, cx + width / 2, end_y))];
    let far = end_y - dir * (r("Cnt_c") + r("Cnt_a") / 2);
    let mut y = far;
    while (y - rail_y) * dir >= step {
        shapes.push(shape(Layer::Cont, Rect::centred(cx, y, r("Cnt_a"), r("Cnt_a"))));
        y -= dir * step;
    }
    let metal = r("Cnt_a").max(r("M1_a"));
    shapes.push(shape(Layer::Metal1, Rect::new(cx - metal / 2, rail_y, cx + metal / 2, far + dir * (r("Cnt_a") / 2 + r("M1_c1")))));
    shapes
}
