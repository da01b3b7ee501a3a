use crate::devices::{Band, Device, Dims, Reach};
use crate::geom::{Nm, Rect};
use crate::layout::{Layer, Pin, Shape};
use crate::place::Placement;
use crate::rules::Rules;
use crate::solver::{any, value, Model};
use std::collections::BTreeMap;
use z3::ast::Int;

/// The horizontal Metal1 tracks between the device tops and the resistor rows.
#[derive(Clone, Debug)]
pub struct Channel {
    pub first_track: i64,
    pub tracks: i64,
    pub pitch: Nm,
}

impl Channel {
    pub fn y(&self, index: i64) -> Nm {
        (self.first_track + index) * self.pitch
    }
}

struct Term {
    net: String,
    device: String,
    column: i64,
    y: Nm,
    reach: Reach,
}

pub struct NetVars {
    pub name: String,
    pub track: Int,
    pub lo: Int,
    pub hi: Int,
    pub pin: Option<Int>,
}

pub struct Routing {
    pub nets: Vec<NetVars>,
    terms: Vec<Term>,
    pub wire: Int,
    pub tracks_used: Int,
}

pub struct Spec<'a> {
    /// output ports whose pin the router places
    pub pins: Vec<String>,
    pub net_pairs: &'a [(String, String)],
    pub centred_nets: &'a [String],
}

fn abs_column(placement: &Placement, t: &Term) -> Int {
    &placement.x[&t.device] + t.column
}

pub fn build(
    model: &mut Model,
    placement: &Placement,
    devices: &[Device],
    channel: &Channel,
    dims: &Dims,
    rules: &Rules,
    spec: &Spec,
) -> Routing {
    let terms: Vec<Term> = devices
        .iter()
        .flat_map(|d| {
            d.terminals.iter().map(move |t| Term {
                net: t.net.clone(),
                device: d.name.clone(),
                column: t.column,
                y: t.y,
                reach: t.reach,
            })
        })
        .collect();

    let mut names: Vec<String> = terms.iter().filter(|t| t.reach != Reach::Bias).map(|t| t.net.clone()).collect();
    names.extend(spec.pins.iter().cloned());
    names.sort();
    names.dedup();

    let w = &placement.width;
    let end = dims.via / 2 + dims.via_end;
    let gap = columns_for(2 * end + rules.get("M1_b"), dims.site);
    let half = dims.wire / 2;
    let pin_length = dims.pin_length;

    model.group("trunk tracks");
    let tracks_used = model.int("tracks_used");
    model.assert(&tracks_used.ge(1));
    model.assert(&tracks_used.le(channel.tracks));
    let mut nets = Vec::new();
    for name in &names {
        let track = model.int(&format!("track_{name}"));
        let lo = model.int(&format!("lo_{name}"));
        let hi = model.int(&format!("hi_{name}"));
        model.assert(&track.ge(0));
        model.assert(&track.lt(&tracks_used));
        model.assert(&lo.ge(0));
        model.assert(&hi.le(w - 1));
        model.assert(&(&lo + 1).le(&hi));
        let pin = spec.pins.contains(name).then(|| model.int(&format!("pin_{name}")));
        nets.push(NetVars { name: name.clone(), track, lo, hi, pin });
    }
    let index: BTreeMap<&str, usize> = nets.iter().enumerate().map(|(i, n)| (n.name.as_str(), i)).collect();

    model.group("trunk spans");
    for t in terms.iter().filter(|t| t.reach != Reach::Bias) {
        let n = &nets[index[t.net.as_str()]];
        let c = abs_column(placement, t);
        model.assert(&n.lo.le(&c));
        model.assert(&n.hi.ge(&c));
    }
    for n in &nets {
        if let Some(p) = &n.pin {
            model.assert(&n.lo.le(p));
            model.assert(&n.hi.ge(p));
        }
    }

    model.group("trunk spacing");
    for i in 0..nets.len() {
        for j in i + 1..nets.len() {
            let (a, b) = (&nets[i], &nets[j]);
            model.assert(&any(&[
                a.track.eq(&b.track).not(),
                (&a.hi + gap).le(&b.lo),
                (&b.hi + gap).le(&a.lo),
            ]));
        }
    }

    model.group("spur crossings");
    let pitch = channel.pitch;
    let need = columns_for(2 * end + rules.get("Mn_b"), pitch);
    for t in &terms {
        for u in &terms {
            if t.net == u.net || t.reach != Reach::Up {
                continue;
            }
            let (ct, cu) = (abs_column(placement, t), abs_column(placement, u));
            let apart = ct.eq(&cu).not();
            match u.reach {
                Reach::Down => {
                    let (rt, ru) = (&nets[index[t.net.as_str()]].track, &nets[index[u.net.as_str()]].track);
                    model.assert(&any(&[apart, (rt + need).le(ru)]));
                }
                Reach::Bias => model.assert(&apart),
                Reach::Up => {}
            }
        }
    }

    model.group("pins");
    let pins: Vec<(usize, Int)> =
        nets.iter().enumerate().filter_map(|(i, n)| n.pin.clone().map(|p| (i, p))).collect();
    for (i, p) in &pins {
        let n = &nets[*i];
        model.assert(&p.ge(0));
        model.assert(&p.le(w - 1));
        // the strip runs down from the trunk: clear of lower trunks and of the devices it reaches
        for (j, m) in nets.iter().enumerate() {
            if j != *i {
                model.assert(&any(&[m.track.ge(&n.track), (p + gap).le(&m.lo), (&m.hi + gap).le(p)]));
            }
        }
        for d in devices.iter().filter(|d| d.band == Band::N) {
            let x = &placement.x[&d.name];
            let clear_y = channel.y(0) + half - pin_length - rules.get("M1_b") - d.reach_y;
            let clear = (&n.track * pitch).ge(-clear_y);
            model.assert(&any(&[clear, (p + 1).le(x), p.ge(x + d.sites)]));
        }
        for (j, q) in &pins {
            if j > i {
                model.assert(&p.eq(q).not());
            }
        }
    }

    model.group("mirrored routing");
    for (a, b) in spec.net_pairs {
        let (Some(&ia), Some(&ib)) = (index.get(a.as_str()), index.get(b.as_str())) else { continue };
        let (a, b) = (&nets[ia], &nets[ib]);
        model.assert(&a.track.eq(&b.track));
        model.assert(&(&a.lo + &b.hi).eq(w - 1));
        model.assert(&(&a.hi + &b.lo).eq(w - 1));
        if let (Some(pa), Some(pb)) = (&a.pin, &b.pin) {
            model.assert(&(pa + pb).eq(w - 1));
        }
    }
    for c in spec.centred_nets {
        if let Some(&i) = index.get(c.as_str()) {
            model.assert(&(&nets[i].lo + &nets[i].hi).eq(w - 1));
        }
    }

    model.group("wire length");
    let wire = model.int("wire");
    let spans: Vec<Int> = nets.iter().map(|n| &n.hi - &n.lo).collect();
    if spans.is_empty() {
        model.assert(&wire.eq(0));
    } else {
        model.assert(&wire.eq(Int::add(&spans)));
    }

    Routing { nets, terms, wire, tracks_used }
}

fn columns_for(length: Nm, step: Nm) -> i64 {
    (length + step - 1) / step
}

/// Trunks, spurs, vias and router-placed pins from a solved model.
pub fn draw(
    routing: &Routing,
    solved: &z3::Model,
    columns: &BTreeMap<String, i64>,
    channel: &Channel,
    dims: &Dims,
    rules: &Rules,
) -> (Vec<Shape>, Vec<Pin>, Vec<String>) {
    let mut shapes = Vec::new();
    let mut pins = Vec::new();
    let mut problems = Vec::new();
    let cx = |column: i64| dims.column_x(column);
    let end = dims.via / 2 + dims.via_end;
    let m2_end = dims.via / 2 + dims.m2_end;
    let half = dims.wire / 2;
    let m2_area = rules.get("Mn_d") * 1000;
    let mut add = |layer: Layer, rect: Rect, net: &str| shapes.push(Shape { layer, rect, net: Some(net.to_string()) });

    let mut tracks = BTreeMap::new();
    for n in &routing.nets {
        let track = value(solved, &n.track);
        let (lo, hi) = (value(solved, &n.lo), value(solved, &n.hi));
        let y = channel.y(track);
        tracks.insert(n.name.clone(), y);
        add(Layer::Metal1, Rect::new(cx(lo) - end, y - half, cx(hi) + end, y + half), &n.name);
        if let Some(p) = &n.pin {
            let x = cx(value(solved, p));
            let rect = Rect::new(x - half, y + half - dims.pin_length, x + half, y + half);
            pins.push(Pin { net: n.name.clone(), layer: Layer::Metal1, rect });
            add(Layer::Metal1, rect, &n.name);
        }
    }
    for t in &routing.terms {
        let x = cx(columns[&t.device] + t.column);
        let (y0, y1) = match t.reach {
            Reach::Bias => (dims.bias_top - dims.m2_wire, t.y + m2_end),
            _ => {
                let y = tracks[&t.net];
                add(Layer::Via1, Rect::centred(x, y, dims.via, dims.via), &t.net);
                (t.y.min(y) - m2_end, t.y.max(y) + m2_end)
            }
        };
        let spur = Rect::new(x - dims.m2_wire / 2, y0, x + dims.m2_wire / 2, y1);
        if spur.area() < m2_area {
            problems.push(format!("Metal2 spur of {} at column {} is under Mn_d", t.net, columns[&t.device] + t.column));
        }
        add(Layer::Metal2, spur, &t.net);
    }
    (shapes, pins, problems)
}
