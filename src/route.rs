use crate::access::AccessRules;
use crate::devices::{Band, Device, Dims, Reach};
use crate::geom::{Nm, Rect};
use crate::layout::{Layer, Pin, Shape};
use crate::place::Placement;
use crate::rules::Rules;
use crate::error::Result;
use crate::solver::{any, value, Model};
use std::collections::BTreeMap;
use z3::ast::{Bool, Int};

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

/// A horizontal run of trunk on one track, from column lo to column hi.
pub struct Segment {
    pub track: Int,
    pub lo: Int,
    pub hi: Int,
}

pub struct NetVars {
    pub name: String,
    /// the trunk, or a crossed net's left and right segments
    pub segments: Vec<Segment>,
    pub pin: Option<Int>,
    /// track of the segment the pin hangs from
    pin_track: Option<Int>,
}

impl NetVars {
    fn lo(&self) -> &Int {
        &self.segments[0].lo
    }

    fn hi(&self) -> &Int {
        &self.segments[self.segments.len() - 1].hi
    }
}

/// Two nets that swap tracks at one column, the cell's axis or the centre of their span.
struct Crossing {
    axis: Int,
    nets: [usize; 2],
    lower: Int,
    upper: Int,
    /// the first net's left segment is on the lower track
    first_low: Bool,
}

impl Crossing {
    fn crossed(&self, net: usize) -> bool {
        self.nets.contains(&net)
    }

    /// Clear of the bridge and jog: outside columns axis-1 to axis+1.
    fn clear(&self, column: &Int) -> Bool {
        any(&[column.le(&self.axis - 2), column.ge(&self.axis + 2)])
    }

    /// Track of the segment on the column's side of the axis.
    fn side_track(&self, net: &NetVars, column: &Int) -> Int {
        column.le(&self.axis - 2).ite(&net.segments[0].track, &net.segments[1].track)
    }

    /// A column of a crossed net joins the segment on its own side.
    fn join(&self, model: &mut Model, net: &NetVars, column: &Int) {
        model.assert(&self.clear(column));
        model.assert(&column.le(&self.axis - 2).implies(net.segments[0].lo.le(column)));
        model.assert(&column.ge(&self.axis + 2).implies(net.segments[1].hi.ge(column)));
    }
}

pub struct Routing {
    pub nets: Vec<NetVars>,
    terms: Vec<Term>,
    /// track of the segment each terminal lands on; Bias terminals have none
    term_tracks: Vec<Option<Int>>,
    crossing: Option<Crossing>,
    pub wire: Int,
    pub tracks_used: Int,
}

pub struct Spec<'a> {
    /// output ports whose pin the router places
    pub pins: Vec<String>,
    pub net_pairs: &'a [(String, String)],
    pub centred_nets: &'a [String],
    pub crossed: &'a [(String, String)],
    /// the crossed pair swaps at the cell's axis, else at the centre of its span
    pub crossed_at_axis: bool,
    /// the only nets allowed between the crossed pair's tracks, if limited
    pub crossed_between: Option<&'a [String]>,
    /// nets centred on the centre column of a device
    pub local_centred: Vec<(String, String)>,
    /// nets whose trunks stay within the columns of devices
    pub bounds: Vec<(Vec<String>, Vec<String>)>,
    /// the net pairs of local mirror pairs, which route as each other's twins
    pub local_pairs: Vec<(String, String)>,
    /// the gate and drain nets of each transistor
    pub gate_drains: Vec<(String, String)>,
}

/// Tracks between a crossed pair's two tracks, so another net can run between them.
const CROSSED_APART: i64 = 2;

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
) -> Result<Routing> {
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
    let crossed_names: Vec<&String> = spec.crossed.iter().flat_map(|(a, b)| [a, b]).collect();
    if let Some(n) = crossed_names.iter().find(|n| !names.contains(n)) {
        return Err(model.error(format!("crossed net {n} has no trunk")));
    }
    if !spec.crossed.is_empty() && channel.tracks < CROSSED_APART + 1 {
        let (a, b) = &spec.crossed[0];
        return Err(model.error(format!(
            "crossed nets {a} and {b} need tracks {CROSSED_APART} apart; the channel has {} tracks",
            channel.tracks
        )));
    }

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
        let sides: &[&str] = if crossed_names.contains(&name) { &["", "_right"] } else { &[""] };
        let mut segments = Vec::new();
        for side in sides {
            let track = model.int(&format!("track_{name}{side}"));
            let lo = model.int(&format!("lo_{name}{side}"));
            let hi = model.int(&format!("hi_{name}{side}"));
            model.assert(&track.ge(0));
            model.assert(&track.lt(&tracks_used));
            model.assert(&lo.ge(0));
            model.assert(&hi.le(w - 1));
            model.assert(&(&lo + 1).le(&hi));
            segments.push(Segment { track, lo, hi });
        }
        let pin = spec.pins.contains(name).then(|| model.int(&format!("pin_{name}")));
        nets.push(NetVars { name: name.clone(), segments, pin, pin_track: None });
    }
    let index: BTreeMap<&str, usize> = names.iter().enumerate().map(|(i, n)| (n.as_str(), i)).collect();
    let crossing = spec.crossed.first().map(|(a, b)| crossing(model, &nets, [index[a.as_str()], index[b.as_str()]], w, spec.crossed_at_axis));

    model.group("trunk spans");
    let mut term_tracks = Vec::new();
    for t in &terms {
        let track = (t.reach != Reach::Bias).then(|| {
            let i = index[t.net.as_str()];
            join(model, crossing.as_ref(), i, &nets[i], &abs_column(placement, t))
        });
        term_tracks.push(track);
    }
    for i in 0..nets.len() {
        if let Some(p) = nets[i].pin.clone() {
            nets[i].pin_track = Some(join(model, crossing.as_ref(), i, &nets[i], &p));
        }
    }

    model.group("obstacles");
    for d in devices.iter().filter(|d| d.obstacle) {
        // the highest track whose Metal1 clears the device's lowest metal
        let top = (d.reach_y - rules.get("M1_b") - half).div_euclid(channel.pitch) - channel.first_track;
        if top < 0 {
            return Err(model.error(format!("no channel track passes under {}", d.name)));
        }
        let x = &placement.x[&d.name];
        for n in &nets {
            for s in &n.segments {
                model.assert(&any(&[s.track.le(top), (&s.hi + 1).le(x), s.lo.ge(x + d.sites)]));
            }
        }
    }

    model.group("trunk spacing");
    for i in 0..nets.len() {
        for j in i + 1..nets.len() {
            for a in &nets[i].segments {
                for b in &nets[j].segments {
                    model.assert(&any(&[
                        a.track.eq(&b.track).not(),
                        (&a.hi + gap).le(&b.lo),
                        (&b.hi + gap).le(&a.lo),
                    ]));
                }
            }
        }
    }

    model.group("spur crossings");
    let pitch = channel.pitch;
    let need = columns_for(2 * end + rules.get("Mn_b"), pitch);
    for (t, rt) in terms.iter().zip(&term_tracks) {
        let Some(rt) = rt else { continue };
        if t.reach != Reach::Up {
            continue;
        }
        for (u, ru) in terms.iter().zip(&term_tracks) {
            if t.net == u.net {
                continue;
            }
            let (ct, cu) = (abs_column(placement, t), abs_column(placement, u));
            let apart = ct.eq(&cu).not();
            match (u.reach, ru) {
                (Reach::Down, Some(ru)) => model.assert(&any(&[apart, (rt + need).le(ru)])),
                (Reach::Bias, _) => model.assert(&apart),
                _ => {}
            }
        }
    }

    model.group("pins");
    let pins: Vec<(usize, Int, Int)> = nets
        .iter()
        .enumerate()
        .filter_map(|(i, n)| Some((i, n.pin.clone()?, n.pin_track.clone()?)))
        .collect();
    // A pin hangs from its trunk, so the trunk must lie where a via's patch drawn downwards
    // clears the bias line.
    let access_y = AccessRules::new(rules, dims.site, channel.pitch, dims.height).lowest_above(dims.bias_top);
    let lowest_pin_track = (access_y - channel.y(0) + channel.pitch - 1).div_euclid(channel.pitch).max(0);
    for (i, p, track) in &pins {
        model.assert(&p.ge(0));
        model.assert(&p.le(w - 1));
        model.assert(&track.ge(lowest_pin_track));
        // the strip runs down from the trunk: clear of lower trunks and of the devices it reaches
        for (j, m) in nets.iter().enumerate() {
            if j == *i {
                continue;
            }
            for s in &m.segments {
                model.assert(&any(&[s.track.ge(track), (p + gap).le(&s.lo), (&s.hi + gap).le(p)]));
            }
        }
        for d in devices.iter().filter(|d| d.band == Band::N) {
            let x = &placement.x[&d.name];
            let clear_y = channel.y(0) + half - pin_length - rules.get("M1_b") - d.reach_y;
            let clear = (track * pitch).ge(-clear_y);
            model.assert(&any(&[clear, (p + 1).le(x), p.ge(x + d.sites)]));
        }
        for (j, q, _) in &pins {
            if j > i {
                model.assert(&p.eq(q).not());
            }
        }
    }

    model.group("mirrored routing");
    for (a, b) in spec.net_pairs {
        let (Some(&ia), Some(&ib)) = (index.get(a.as_str()), index.get(b.as_str())) else { continue };
        let (a, b) = (&nets[ia], &nets[ib]);
        model.assert(&a.segments[0].track.eq(&b.segments[0].track));
        model.assert(&(a.lo() + b.hi()).eq(w - 1));
        model.assert(&(a.hi() + b.lo()).eq(w - 1));
        if let (Some(pa), Some(pb)) = (&a.pin, &b.pin) {
            model.assert(&(pa + pb).eq(w - 1));
        }
    }
    for c in spec.centred_nets {
        if let Some(&i) = index.get(c.as_str()) {
            model.assert(&(nets[i].lo() + nets[i].hi()).eq(w - 1));
        }
    }

    if let Some(x) = &crossing {
        crossover(model, &nets, x, &terms, &term_tracks, placement, channel, dims, rules)?;
        if let Some(allowed) = spec.crossed_between {
            between(model, &nets, x, allowed)?;
        }
        crossed_surroundings(model, &nets, x)?;
    }
    twin_surroundings(model, &nets, &index, crossing.as_ref(), &spec.local_pairs)?;
    gates_apart(model, &nets, &index, &spec.gate_drains)?;
    centre_on_devices(model, &nets, &index, placement, devices, &spec.local_centred)?;
    bound(model, &nets, &index, placement, devices, &spec.bounds)?;

    model.group("wire length");
    let wire = model.int("wire");
    let spans: Vec<Int> = nets.iter().flat_map(|n| n.segments.iter().map(|s| &s.hi - &s.lo)).collect();
    if spans.is_empty() {
        model.assert(&wire.eq(0));
    } else {
        model.assert(&wire.eq(Int::add(&spans)));
    }

    Ok(Routing { nets, terms, term_tracks, crossing, wire, tracks_used })
}

/// Holds a column of a net within its trunk and gives the track it lands on,
/// the segment on its own side for a crossed net.
fn join(model: &mut Model, crossing: Option<&Crossing>, i: usize, net: &NetVars, column: &Int) -> Int {
    match crossing {
        Some(x) if x.crossed(i) => {
            x.join(model, net, column);
            x.side_track(net, column)
        }
        _ => {
            model.assert(&net.lo().le(column));
            model.assert(&net.hi().ge(column));
            net.segments[0].track.clone()
        }
    }
}

/// Crossing column, track order and mirrored extents of a crossed pair.
fn crossing(model: &mut Model, nets: &[NetVars], pair: [usize; 2], w: &Int, at_axis: bool) -> Crossing {
    model.group("crossed nets");
    let axis = model.int("axis");
    if at_axis {
        model.assert(&(&axis * 2 + 1).eq(w));
    } else {
        model.assert(&axis.ge(1));
        model.assert(&(&axis + 2).le(w));
    }
    let (a, b) = (&nets[pair[0]].segments, &nets[pair[1]].segments);
    model.assert(&a[0].track.eq(&b[1].track));
    model.assert(&a[1].track.eq(&b[0].track));
    let first_low = a[0].track.lt(&a[1].track);
    let lower = first_low.ite(&a[0].track, &a[1].track);
    let upper = first_low.ite(&a[1].track, &a[0].track);
    model.assert(&(&lower + CROSSED_APART).le(&upper));

    // the net on the lower track crosses on Metal2 from axis-1 to axis+1, the other jogs on Metal1 at the axis
    let inner = |low: &[Segment], high: &[Segment]| {
        Bool::and(&[
            low[0].hi.eq(&axis - 1),
            low[1].lo.eq(&axis + 1),
            high[0].hi.eq(&axis),
            high[1].lo.eq(&axis),
        ])
    };
    model.assert(&first_low.ite(&inner(a, b), &inner(b, a)));
    model.assert(&(&a[0].lo + &b[1].hi).eq(&axis * 2));
    model.assert(&(&a[1].hi + &b[0].lo).eq(&axis * 2));
    Crossing { axis, nets: pair, lower, upper, first_low }
}

/// Keeps other trunks and spurs off the crossover and checks its spacings against the rules.
#[allow(clippy::too_many_arguments)]
fn crossover(
    model: &mut Model,
    nets: &[NetVars],
    crossing: &Crossing,
    terms: &[Term],
    term_tracks: &[Option<Int>],
    placement: &Placement,
    channel: &Channel,
    dims: &Dims,
    rules: &Rules,
) -> Result<()> {
    let end = dims.via / 2 + dims.via_end;
    let m2_end = dims.via / 2 + dims.m2_end;
    let half = dims.wire / 2;
    let m2_half = dims.m2_wire / 2;

    // Metal1 ends one column apart beside the jog, Metal2 of the bridge one column from a spur
    let spacings = [
        ("M1_b", dims.site - end - half),
        ("Mn_b", dims.site - m2_end - m2_half),
        ("Mn_b", dims.site - dims.m2_wire),
    ];
    for (rule, space) in spacings {
        if space < rules.get(rule) {
            return Err(model.error(format!("crossover spacing {space} nm is under {rule}")));
        }
    }
    let gap = columns_for(2 * end + rules.get("M1_b"), dims.site);
    let below = columns_for(m2_end + m2_half + rules.get("Mn_b"), channel.pitch);
    let above = columns_for(2 * m2_end + rules.get("Mn_b"), channel.pitch);
    let axis = &crossing.axis;

    model.settle()?;
    model.group("crossover");
    for (i, n) in nets.iter().enumerate() {
        if crossing.crossed(i) {
            continue;
        }
        for s in &n.segments {
            model.assert(&any(&[
                s.track.le(&crossing.lower),
                s.track.ge(&crossing.upper),
                (&s.hi + gap).le(axis),
                (axis + gap).le(&s.lo),
            ]));
        }
    }
    for (t, track) in terms.iter().zip(term_tracks) {
        let c = abs_column(placement, t);
        let clear = crossing.clear(&c);
        match (t.reach, track) {
            (Reach::Up, Some(track)) => model.assert(&any(&[clear, (track + below).le(&crossing.lower)])),
            (Reach::Down, Some(track)) => model.assert(&any(&[clear, track.ge(&crossing.upper + above)])),
            _ => model.assert(&clear),
        }
    }
    model.settle()
}

/// Keeps every trunk but the allowed ones from between the crossed pair's tracks along its span.
fn between(model: &mut Model, nets: &[NetVars], crossing: &Crossing, allowed: &[String]) -> Result<()> {
    model.group("nets between the crossed pair");
    let [a, b] = crossing.nets.map(|i| &nets[i]);
    let lo = a.lo().le(b.lo()).ite(a.lo(), b.lo());
    let hi = a.hi().ge(b.hi()).ite(a.hi(), b.hi());
    for (i, n) in nets.iter().enumerate() {
        if crossing.crossed(i) || allowed.contains(&n.name) {
            continue;
        }
        for s in &n.segments {
            model.assert(&any(&[s.track.le(&crossing.lower), s.track.ge(&crossing.upper), s.hi.lt(&lo), s.lo.gt(&hi)]));
        }
    }
    model.settle()
}

/// Whether two segments lie on neighbouring tracks over at least one common column.
fn side_by_side(a: &Segment, b: &Segment) -> Bool {
    let neighbours = any(&[(&a.track + 1).eq(&b.track), (&b.track + 1).eq(&a.track)]);
    Bool::and(&[neighbours, a.lo.le(&b.hi), b.lo.le(&a.hi)])
}

/// Columns over which two segments lie on neighbouring tracks.
fn beside(a: &Segment, b: &Segment) -> Int {
    let lo = a.lo.ge(&b.lo).ite(&a.lo, &b.lo);
    let hi = a.hi.le(&b.hi).ite(&a.hi, &b.hi);
    side_by_side(a, b).ite(&(hi - lo + 1), &Int::from_i64(0))
}

/// Columns of other nets' trunks beside the trunk of net `i`, leaving out the nets of `apart`.
fn surroundings(nets: &[NetVars], i: usize, apart: &[usize]) -> Int {
    let mut terms = Vec::new();
    for s in &nets[i].segments {
        for (j, other) in nets.iter().enumerate() {
            if j != i && !apart.contains(&j) {
                terms.extend(other.segments.iter().map(|o| beside(s, o)));
            }
        }
    }
    if terms.is_empty() {
        Int::from_i64(0)
    } else {
        Int::add(&terms)
    }
}

/// The tracks beside the two legs of a crossed pair hold equal columns of other trunks, counted
/// over both segments of each leg, so the legs see the same neighbours across the crossing.
fn crossed_surroundings(model: &mut Model, nets: &[NetVars], crossing: &Crossing) -> Result<()> {
    model.group("crossed pair's surroundings");
    let [a, b] = crossing.nets;
    model.assert(&surroundings(nets, a, &[b]).eq(&surroundings(nets, b, &[a])));
    model.settle()
}

/// The two nets of a local net pair have trunks of equal length with equal columns of other
/// trunks beside them.
fn twin_surroundings(
    model: &mut Model,
    nets: &[NetVars],
    index: &BTreeMap<&str, usize>,
    crossing: Option<&Crossing>,
    pairs: &[(String, String)],
) -> Result<()> {
    model.group("local pairs' surroundings");
    for (a, b) in pairs {
        let (Some(&ia), Some(&ib)) = (index.get(a.as_str()), index.get(b.as_str())) else { continue };
        if crossing.is_some_and(|x| x.crossed(ia) || x.crossed(ib)) {
            continue;
        }
        model.assert(&(nets[ia].hi() - nets[ia].lo()).eq(&(nets[ib].hi() - nets[ib].lo())));
        model.assert(&surroundings(nets, ia, &[ib]).eq(&surroundings(nets, ib, &[ia])));
    }
    model.settle()
}

/// No trunk runs beside the trunk of a net that drives a gate whose drain is on it, because a
/// stage's gain multiplies that coupling. Ends one column apart on neighbouring tracks couple too,
/// so the two keep a column between them.
fn gates_apart(model: &mut Model, nets: &[NetVars], index: &BTreeMap<&str, usize>, gate_drains: &[(String, String)]) -> Result<()> {
    model.group("drains apart from their gates");
    for (gate, drain) in gate_drains {
        let (Some(&ig), Some(&id)) = (index.get(gate.as_str()), index.get(drain.as_str())) else { continue };
        if ig == id {
            continue;
        }
        for s in &nets[id].segments {
            for o in &nets[ig].segments {
                let neighbours = any(&[(&s.track + 1).eq(&o.track), (&o.track + 1).eq(&s.track)]);
                let near = Bool::and(&[s.lo.le(&(&o.hi + 1)), o.lo.le(&(&s.hi + 1))]);
                model.assert(&Bool::and(&[neighbours, near]).not());
            }
        }
    }
    model.settle()
}

/// Nets centred on the centre column of a device, as a local mirror pair's tail.
fn centre_on_devices(
    model: &mut Model,
    nets: &[NetVars],
    index: &BTreeMap<&str, usize>,
    placement: &Placement,
    devices: &[Device],
    centred: &[(String, String)],
) -> Result<()> {
    if centred.is_empty() {
        return Ok(());
    }
    model.group("locally centred nets");
    for (net, about) in centred {
        let Some(&i) = index.get(net.as_str()) else {
            return Err(model.error(format!("net {net}, centred about {about}, has no trunk")));
        };
        let sites = devices.iter().find(|d| &d.name == about).map(|d| d.sites).unwrap_or(1);
        let centre2 = &placement.x[about] * 2 + (sites - 1);
        model.assert(&(nets[i].lo() + nets[i].hi()).eq(&centre2));
    }
    model.settle()
}

/// Every segment of the listed nets within the least and greatest columns of the listed devices.
fn bound(
    model: &mut Model,
    nets: &[NetVars],
    index: &BTreeMap<&str, usize>,
    placement: &Placement,
    devices: &[Device],
    bounds: &[(Vec<String>, Vec<String>)],
) -> Result<()> {
    for (names, members) in bounds {
        model.group(&format!("trunk bound of {}", names.join(", ")));
        let mut starts = Vec::new();
        let mut ends = Vec::new();
        for d in devices.iter().filter(|d| members.contains(&d.name)) {
            let x = &placement.x[&d.name];
            starts.push(x.clone());
            ends.push(x + (d.sites - 1));
        }
        for name in names {
            let Some(&i) = index.get(name.as_str()) else {
                return Err(model.error(format!("bound net {name} has no trunk")));
            };
            for s in &nets[i].segments {
                let after: Vec<Bool> = starts.iter().map(|x| s.lo.ge(x)).collect();
                let before: Vec<Bool> = ends.iter().map(|x| s.hi.le(x)).collect();
                model.assert(&any(&after));
                model.assert(&any(&before));
            }
        }
        model.settle()?;
    }
    Ok(())
}

/// Tracks and column spans of each routed net, one line a net.
pub fn trunk_lines(routing: &Routing, solved: &z3::Model) -> Vec<String> {
    routing
        .nets
        .iter()
        .map(|n| {
            let spans: Vec<String> = n
                .segments
                .iter()
                .map(|s| format!("track {} {}..{}", value(solved, &s.track), value(solved, &s.lo), value(solved, &s.hi)))
                .collect();
            format!("trunk {} {}", n.name, spans.join(" "))
        })
        .collect()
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

    // which crossed net jogs on Metal1 at the axis and which bridges on Metal2
    let crossover = routing.crossing.as_ref().map(|x| {
        let first_low = solved.eval(&x.first_low, true).and_then(|b| b.as_bool()).expect("a solved model decides the track order");
        let (low, high) = if first_low { (x.nets[0], x.nets[1]) } else { (x.nets[1], x.nets[0]) };
        let (lower, upper) = (value(solved, &x.lower), value(solved, &x.upper));
        (value(solved, &x.axis), low, high, channel.y(lower), channel.y(upper))
    });

    for (i, n) in routing.nets.iter().enumerate() {
        for (k, s) in n.segments.iter().enumerate() {
            let y = channel.y(value(solved, &s.track));
            let (lo, hi) = (value(solved, &s.lo), value(solved, &s.hi));
            let (mut x0, mut x1) = (cx(lo) - end, cx(hi) + end);
            // the jogging net's segments end flush with its jog
            if let Some((axis, _, high, _, _)) = crossover {
                if high == i && k == 0 {
                    x1 = cx(axis) + half;
                } else if high == i {
                    x0 = cx(axis) - half;
                }
            }
            add(Layer::Metal1, Rect::new(x0, y - half, x1, y + half), &n.name);
        }
        if let (Some(p), Some(track)) = (&n.pin, &n.pin_track) {
            let x = cx(value(solved, p));
            let y = channel.y(value(solved, track));
            let rect = Rect::new(x - half, y + half - dims.pin_length, x + half, y + half);
            pins.push(Pin { net: n.name.clone(), layer: Layer::Metal1, rect });
            add(Layer::Metal1, rect, &n.name);
        }
    }
    for (t, track) in routing.terms.iter().zip(&routing.term_tracks) {
        let x = cx(columns[&t.device] + t.column);
        let (y0, y1) = match track {
            None => (dims.bias_top - dims.m2_wire, t.y + m2_end),
            Some(track) => {
                let y = channel.y(value(solved, track));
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

    if let Some((axis, low, high, y_low, y_high)) = crossover {
        let (low, high) = (&routing.nets[low].name, &routing.nets[high].name);
        let m2_half = dims.m2_wire / 2;
        let (left, right) = (cx(axis - 1), cx(axis + 1));
        add(Layer::Metal1, Rect::new(cx(axis) - half, y_low - half, cx(axis) + half, y_high + half), high);
        add(Layer::Via1, Rect::centred(left, y_low, dims.via, dims.via), low);
        add(Layer::Via1, Rect::centred(right, y_high, dims.via, dims.via), low);
        add(Layer::Metal2, Rect::new(left - m2_end, y_low - m2_half, right + m2_half, y_low + m2_half), low);
        add(Layer::Metal2, Rect::new(right - m2_half, y_low - m2_half, right + m2_half, y_high + m2_end), low);
    }
    (shapes, pins, problems)
}
