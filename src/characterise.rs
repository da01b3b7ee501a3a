use crate::cell::{Desc, Kind};
use crate::error::{cell_error, io_error, Error, Result};
use crate::liberty::{self, Arc, InputPin, LibCell, Library, OutputPin, Table};
use crate::sense::{self, Expr, Pair, BIAS, BIAS_CELL, GROUND, INPUT_SWING, SUPPLY};
use crate::spice::{self, Corner};
use crate::wave::Waves;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

pub const CORNERS: [Corner; 2] = [spice::TT, spice::SS];

/// Input slew (20 to 80 %) and output load of the tables. They span the slews and loads of the
/// routed block, and the knee of delay against slew lies near the second and third slews.
pub const SLEWS_NS: [f64; 5] = [0.02, 0.05, 0.12, 0.25, 0.5];
pub const LOADS_PF: [f64; 5] = [0.002, 0.005, 0.01, 0.02, 0.04];

/// The grid point (slew, load) at which signoff simulates each table, where the slowest side
/// state of each arc is chosen.
pub const REFERENCE: (usize, usize) = (0, 1);

const SLEW_LOW: f64 = 0.2;
const SLEW_HIGH: f64 = 0.8;
const LEAD_S: f64 = 0.1e-9;
/// Time after an input ramp for the slowest cell (CM2CMOS at ss) to settle at its new levels.
const SETTLE_S: f64 = 3e-9;
const MAX_STEP_S: f64 = 2e-12;
/// A CML output that moves less than this between its levels has not switched.
const LEAST_SWING: f64 = 0.1;
const AC_HZ: f64 = 1e6;
const CELL_SUPPLY: &str = "VCELL";
const BIAS_COPY: &str = "VBN_SET";

// what a cell needs

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
}

/// One output's dependence on one input pair, with the codes of the other pairs that sensitise
/// it. A code has the switching pair's bit false.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcPlan {
    pub output: usize,
    pub input: usize,
    pub sense: Sense,
    pub states: Vec<Vec<bool>>,
}

#[derive(Clone, Debug)]
pub struct Logic {
    pub inputs: Vec<Pair>,
    pub outputs: Vec<Pair>,
    pub functions: Vec<Expr>,
    pub arcs: Vec<ArcPlan>,
}

/// An output pin of a logic cell: its output, and whether it is the N leg.
#[derive(Clone, Debug, PartialEq)]
pub struct OutPin {
    pub output: usize,
    pub n: bool,
    pub name: String,
}

impl Logic {
    pub fn pins(&self) -> Vec<OutPin> {
        let mut pins = Vec::new();
        for (output, pair) in self.outputs.iter().enumerate() {
            pins.push(OutPin { output, n: false, name: pair.p.clone() });
            if !pair.single() {
                pins.push(OutPin { output, n: true, name: pair.n.clone() });
            }
        }
        pins
    }

    /// Whether a pin rises when its arc's input pair goes from 0 to 1 (`up`) or back.
    pub fn rises(&self, arc: &ArcPlan, pin: &OutPin, up: bool) -> bool {
        up ^ (arc.sense == Sense::Negative) ^ pin.n
    }
}

/// The arcs of a cell's function, or why it has none that a table can hold.
pub fn logic(desc: &Desc) -> std::result::Result<Logic, String> {
    let function = desc.function.as_ref().ok_or("has no function")?;
    let inputs = sense::pairs(&desc.inputs, "input")?;
    let outputs = sense::output_ports(&desc.outputs)?;
    let functions = sense::parse_function(function, &inputs, &outputs).map_err(|e| format!("function \"{function}\": {e}"))?;
    let mut arcs = Vec::new();
    for (output, f) in functions.iter().enumerate() {
        for input in 0..inputs.len() {
            let mut states = Vec::new();
            let mut senses = BTreeSet::new();
            for code in sense::codes(inputs.len()).into_iter().filter(|c| !c[input]) {
                let mut high = code.clone();
                high[input] = true;
                let (low_value, high_value) = (f.eval(&code), f.eval(&high));
                if low_value != high_value {
                    senses.insert(high_value);
                    states.push(code);
                }
            }
            let sense = match senses.into_iter().collect::<Vec<_>>()[..] {
                [] => continue,
                [true] => Sense::Positive,
                [false] => Sense::Negative,
                _ => return Err(format!("{} is not unate in {}, and a table holds one sense", outputs[output].p, inputs[input].p)),
            };
            arcs.push(ArcPlan { output, input, sense, states });
        }
    }
    Ok(Logic { inputs, outputs, functions, arcs })
}

// jobs

#[derive(Clone, Debug)]
enum Task {
    /// the pair `pair` up and down once at one slew, with the other pairs at `state`, per load
    Edges { pair: usize, state: Vec<bool>, slew: usize, loads: Vec<usize> },
    /// the supply power of the cell at every legal code
    Leakage,
    /// the small-signal capacitance of a pin that is no signal (VBN, IREF)
    Bias { pin: String },
}

#[derive(Clone, Debug)]
struct Job {
    cell: String,
    task: Task,
}

impl Job {
    fn folder(&self) -> String {
        match &self.task {
            Task::Edges { pair, state, slew, loads } => {
                let bits: String = state.iter().map(|b| if *b { '1' } else { '0' }).collect();
                let loads: Vec<String> = loads.iter().map(|l| l.to_string()).collect();
                format!("edges_pair{pair}_state{bits}_slew{slew}_load{}", loads.join(""))
            }
            Task::Leakage => "leakage".to_string(),
            Task::Bias { pin } => format!("bias_{}", pin.to_lowercase()),
        }
    }

    fn point(&self, logic: Option<&Logic>) -> String {
        match (&self.task, logic) {
            (Task::Edges { pair, state, slew, loads }, Some(logic)) => {
                let code = logic.inputs.iter().zip(state).enumerate().filter(|(i, _)| i != pair).map(|(_, (p, b))| format!("{}={}", p.p, u8::from(*b)));
                let loads: Vec<String> = loads.iter().map(|l| format!("{} fF", LOADS_PF[*l] * 1e3)).collect();
                let others: Vec<String> = code.collect();
                let with = if others.is_empty() { String::new() } else { format!(" with {}", others.join(" ")) };
                format!("{} switching{with}, slew {} ps, load {}", logic.inputs[*pair].p, SLEWS_NS[*slew] * 1e3, loads.join(", "))
            }
            (Task::Edges { .. }, None) => "edges".to_string(),
            (Task::Leakage, _) => "leakage at every code".to_string(),
            (Task::Bias { pin }, _) => format!("capacitance of {pin}"),
        }
    }
}

/// Figures of one input edge at one load.
#[derive(Clone, Debug, PartialEq)]
pub struct Edge {
    /// per pin of Logic::pins, seconds
    pub delay: Vec<f64>,
    pub slew: Vec<f64>,
    /// from the cell's supply, less its static power and the CV2 of each load that rises, J
    pub energy: f64,
    /// into the switching pair's P and N pins, C
    pub charge: [f64; 2],
}

#[derive(Clone, Debug)]
enum Outcome {
    /// per load of the task, the up and the down edge
    Edges(Vec<[Edge; 2]>),
    /// per code (one code for a cell with no inputs), W
    Leakage(Vec<f64>),
    /// F
    Bias(f64),
}

// decks

struct Bench<'a> {
    desc: &'a Desc,
    logic: Option<&'a Logic>,
    corner: Corner,
    netlists: Vec<PathBuf>,
}

fn level(corner: &Corner, high: bool) -> f64 {
    if high {
        corner.vdd
    } else {
        corner.vdd - INPUT_SWING
    }
}

fn source(pin: &str) -> String {
    format!("vin_{}", pin.to_lowercase())
}

fn load_name(pin: &str) -> String {
    format!("cload_{}", pin.to_lowercase())
}

/// Times of one up and down run at a full ramp `ramp`: up edge start, down edge start, end.
fn timeline(ramp: f64) -> [f64; 3] {
    let up = LEAD_S;
    let down = up + ramp + SETTLE_S;
    [up, down, down + ramp + SETTLE_S]
}

fn ramp_of(slew: usize) -> f64 {
    SLEWS_NS[slew] * 1e-9 / (SLEW_HIGH - SLEW_LOW)
}

fn number(value: f64) -> String {
    format!("{value:.6e}")
}

impl Bench<'_> {
    fn head(&self, title: &str) -> Result<String> {
        let mut text = spice::header(&format!("{title} {} at {}", self.desc.name, self.corner.name), &self.corner)?;
        for netlist in &self.netlists {
            text += &format!(".include {}\n", netlist.display());
        }
        text += ".option method=gear reltol=1e-4\n";
        text += &format!("vsupply {SUPPLY} 0 {}\nvcell {CELL_SUPPLY} 0 {}\nvground {GROUND} 0 0\n", self.corner.vdd, self.corner.vdd);
        Ok(text)
    }

    fn fixture(&self, bias_node: &str) -> String {
        format!("xbias iref {bias_node} {SUPPLY} {GROUND} {BIAS_CELL}\nibias {SUPPLY} iref 10u\n")
    }

    /// The cell, its supply on its own source, and a load on each output.
    fn dut(&self, rename: &[(&str, &str)]) -> String {
        let nodes: Vec<String> = self
            .desc
            .ports
            .iter()
            .map(|p| if p == SUPPLY { CELL_SUPPLY.to_string() } else { rename.iter().find(|(from, _)| from == p).map_or(p.clone(), |(_, to)| to.to_string()) })
            .collect();
        let mut text = format!("xdut {} {}\n", nodes.join(" "), self.desc.name);
        for pin in self.logic.map(Logic::pins).unwrap_or_default() {
            text += &format!("{} {} 0 {}\n", load_name(&pin.name), pin.name, number(LOADS_PF[0] * 1e-12));
        }
        text
    }

    fn static_inputs(&self, logic: &Logic, state: &[bool], skip: Option<usize>) -> String {
        let mut text = String::new();
        for (i, (pair, bit)) in logic.inputs.iter().zip(state).enumerate() {
            if Some(i) != skip {
                text += &format!("{} {} 0 {}\n", source(&pair.p), pair.p, number(level(&self.corner, *bit)));
                text += &format!("{} {} 0 {}\n", source(&pair.n), pair.n, number(level(&self.corner, !*bit)));
            }
        }
        text
    }

    fn edges_deck(&self, logic: &Logic, pair: usize, state: &[bool], slew: usize, loads: &[usize]) -> Result<String> {
        let ramp = ramp_of(slew);
        let [up, down, end] = timeline(ramp);
        let (low, high) = (level(&self.corner, false), level(&self.corner, true));
        let pwl = |from: f64, to: f64| {
            let points = [(0.0, from), (up, from), (up + ramp, to), (down, to), (down + ramp, from)];
            let words: Vec<String> = points.iter().map(|(t, v)| format!("{} {}", number(*t), number(*v))).collect();
            format!("PWL({})", words.join(" "))
        };
        let switching = &logic.inputs[pair];
        let mut text = self.head("edges of")?;
        // The bias reference sets VBN through a copy that the cell cannot kick. A lone BIASREF
        // takes tens of nanoseconds to recover from each edge's kick through the tails' gates,
        // which a block's bias line does not feel, and the recovery would land in the energy.
        text += &self.fixture(BIAS_COPY);
        text += &format!("ebias {BIAS} 0 {BIAS_COPY} 0 1\n");
        text += &self.static_inputs(logic, state, Some(pair));
        text += &format!("{} {} 0 {}\n", source(&switching.p), switching.p, pwl(low, high));
        text += &format!("{} {} 0 {}\n", source(&switching.n), switching.n, pwl(high, low));
        text += &self.dut(&[]);

        let pins = logic.pins();
        let mut saved: Vec<String> = vec![format!("i(vcell)"), format!("i({})", source(&switching.p)), format!("i({})", source(&switching.n))];
        saved.extend(pins.iter().map(|p| format!("v({})", p.name)));
        text += "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";
        for (index, load) in loads.iter().enumerate() {
            for pin in &pins {
                text += &format!("alter {} = {}\n", load_name(&pin.name), number(LOADS_PF[*load] * 1e-12));
            }
            text += &format!("tran {} {} 0 {}\n", number(MAX_STEP_S), number(end + 10.0 * MAX_STEP_S), number(MAX_STEP_S));
            text += &format!("wrdata load{index}.txt {}\ndestroy all\n", saved.join(" "));
        }
        text += ".endc\n.end\n";
        Ok(text)
    }

    fn leakage_deck(&self) -> Result<String> {
        let mut text = self.head("leakage of")?;
        let codes = match self.logic {
            Some(logic) => sense::codes(logic.inputs.len()),
            None => vec![Vec::new()],
        };
        if self.desc.name == BIAS_CELL {
            text += &format!("ibias {SUPPLY} IREF 10u\n");
        } else {
            text += &self.fixture(BIAS);
        }
        if let Some(logic) = self.logic {
            text += &self.static_inputs(logic, &codes[0], None);
        }
        text += &self.dut(&[]);
        text += "\n.control\nset num_threads=1\n";
        for (index, code) in codes.iter().enumerate() {
            if let Some(logic) = self.logic {
                for (pair, bit) in logic.inputs.iter().zip(code) {
                    text += &format!("alter {} dc={}\n", source(&pair.p), number(level(&self.corner, *bit)));
                    text += &format!("alter {} dc={}\n", source(&pair.n), number(level(&self.corner, !*bit)));
                }
            }
            text += &format!("op\nlet leak_c{index} = -i(vcell) * {}\nprint leak_c{index}\n", self.corner.vdd);
        }
        text += ".endc\n.end\n";
        Ok(text)
    }

    /// A pin driven by a voltage (VBN from the bias reference, or a fixed level on the VBN of
    /// a cell with no devices) is reached through an AC probe in series; BIASREF's pins, fed by
    /// a current or by nothing, take an AC current. Either way the capacitance is the imaginary
    /// part of the pin's admittance over the angular frequency.
    fn bias_deck(&self, pin: &str) -> Result<String> {
        let mut text = self.head("capacitance of")?;
        let fed = format!("{}_fed", pin.to_lowercase());
        let admittance;
        if self.desc.name == BIAS_CELL {
            text += &format!("ibias {SUPPLY} IREF 10u\niprobe 0 {pin} dc 0 ac 1\n");
            text += &self.dut(&[]);
            admittance = format!("1 / v({pin})");
        } else {
            if matches!(self.desc.kind, Kind::Tap | Kind::Fill) {
                text += &format!("vfed {fed} 0 {}\n", number(self.corner.vdd / 2.0));
            } else {
                text += &self.fixture(&fed);
            }
            if let Some(logic) = self.logic {
                text += &self.static_inputs(logic, &vec![false; logic.inputs.len()], None);
            }
            text += &format!("vprobe {fed} {pin} dc 0 ac 1\n");
            text += &self.dut(&[]);
            admittance = format!("i(vprobe) / v({pin})");
        }
        text += &format!("\n.control\nset num_threads=1\nac lin 1 {AC_HZ} {AC_HZ}\nlet pin_c = imag({admittance}) / (2 * pi * {AC_HZ})\nprint pin_c\n.endc\n.end\n");
        Ok(text)
    }
}

// measurement

/// The figures of one edge from the waveforms of one run. `up` is the edge of the switching
/// pair from 0 to 1, which starts at `start` and settles by `end`; `load` is in F.
pub fn measure(waves: &Waves, logic: &Logic, pair: usize, up: bool, ramp: f64, start: f64, end: f64, load: f64, vdd: f64) -> std::result::Result<Edge, String> {
    let pins = logic.pins();
    let arc_of = |pin: &OutPin| logic.arcs.iter().find(|a| a.output == pin.output && a.input == pair);
    let input_at = start + ramp / 2.0;
    let mut edge = Edge { delay: Vec::new(), slew: Vec::new(), energy: 0.0, charge: [0.0; 2] };
    let mut lifted = 0.0;
    for pin in &pins {
        let name = format!("v({})", pin.name);
        let Some(arc) = arc_of(pin) else {
            edge.delay.push(f64::NAN);
            edge.slew.push(f64::NAN);
            continue;
        };
        let rises = logic.rises(arc, pin, up);
        let (before, after) = (waves.at(&name, start)?, waves.at(&name, end)?);
        let (low, high) = if logic.outputs[pin.output].single() { (0.0, vdd) } else { (before.min(after), before.max(after)) };
        let moved = if rises { after - before } else { before - after };
        let least = if logic.outputs[pin.output].single() { vdd * (1.0 - 2.0 * sense::RAIL_SHARE) } else { LEAST_SWING };
        if moved < least {
            let way = if rises { "rise" } else { "fall" };
            return Err(format!("{} should {way} but goes from {before:.4} to {after:.4} V", pin.name));
        }
        let at = |share: f64| waves.crossing(&name, low + share * (high - low), rises, start, end);
        edge.delay.push(at(0.5)? - input_at);
        let (first, second) = if rises { (SLEW_LOW, SLEW_HIGH) } else { (SLEW_HIGH, SLEW_LOW) };
        edge.slew.push(at(second)? - at(first)?);
        // The load's CV2 is taken at the rail, as a power analysis adds half of it for each
        // toggle of the pin, whatever the pin's swing.
        if rises {
            lifted += load * vdd * vdd;
        }
    }
    let settled = -waves.at("i(vcell)", end)?;
    let drawn = -waves.integral("i(vcell)", start, end)? - settled * (end - start);
    edge.energy = drawn * vdd - lifted;
    let switching = &logic.inputs[pair];
    for (slot, pin) in [&switching.p, &switching.n].into_iter().enumerate() {
        let name = format!("i({})", source(pin));
        let settled = -waves.at(&name, end)?;
        edge.charge[slot] = -waves.integral(&name, start, end)? - settled * (end - start);
    }
    Ok(edge)
}

/// Index of the greatest value, the first of equal ones; NaN is never taken.
pub fn slowest(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (i, v) in values.iter().enumerate() {
        if v.is_finite() && best.is_none_or(|b| *v > values[b]) {
            best = Some(i);
        }
    }
    best
}

fn run_job(bench: &Bench, job: &Job, dir: &Path) -> Result<Outcome> {
    let fail = |what: String| cell_error(&bench.desc.name, format!("at {}, {}: {what}", bench.corner.name, job.point(bench.logic)));
    match &job.task {
        Task::Edges { pair, state, slew, loads } => {
            let logic = bench.logic.ok_or_else(|| fail("has no function".to_string()))?;
            let deck = bench.edges_deck(logic, *pair, state, *slew, loads)?;
            spice::run(dir, "edges", &deck).map_err(|e| fail(e.to_string()))?;
            let ramp = ramp_of(*slew);
            let [up, down, end] = timeline(ramp);
            let mut found = Vec::new();
            for (index, load) in loads.iter().enumerate() {
                let file = dir.join(format!("load{index}.txt"));
                let text = std::fs::read_to_string(&file).map_err(|e| fail(io_error(&file, e).to_string()))?;
                let waves = Waves::parse(&text).map_err(|e| fail(format!("{}: {e}", file.display())))?;
                let farad = LOADS_PF[*load] * 1e-12;
                let vdd = bench.corner.vdd;
                let rise = measure(&waves, logic, *pair, true, ramp, up, down, farad, vdd).map_err(|e| fail(format!("up edge at {} fF: {e}", LOADS_PF[*load] * 1e3)))?;
                let fall = measure(&waves, logic, *pair, false, ramp, down, end, farad, vdd).map_err(|e| fail(format!("down edge at {} fF: {e}", LOADS_PF[*load] * 1e3)))?;
                found.push([rise, fall]);
            }
            Ok(Outcome::Edges(found))
        }
        Task::Leakage => {
            let figures = spice::run(dir, "leakage", &bench.leakage_deck()?).map_err(|e| fail(e.to_string()))?;
            let count = bench.logic.map_or(1, |l| 1 << l.inputs.len());
            let powers: std::result::Result<Vec<f64>, String> = (0..count).map(|i| figures.get(&format!("leak_c{i}"))).collect();
            Ok(Outcome::Leakage(powers.map_err(fail)?))
        }
        Task::Bias { pin } => {
            let figures = spice::run(dir, "bias", &bench.bias_deck(pin)?).map_err(|e| fail(e.to_string()))?;
            let capacitance = figures.get("pin_c").map_err(fail)?;
            if capacitance < 0.0 {
                return Err(fail(format!("a negative capacitance, {capacitance:e} F")));
            }
            Ok(Outcome::Bias(capacitance))
        }
    }
}

// the run

pub struct Options<'a> {
    pub cells: &'a Path,
    pub out: &'a Path,
    pub names: &'a [String],
    pub jobs: usize,
}

struct Cell {
    desc: Desc,
    logic: Option<Logic>,
    area: f64,
    netlists: Vec<PathBuf>,
}

fn bias_pins(desc: &Desc) -> Vec<String> {
    desc.ports.iter().filter(|p| *p == BIAS || (desc.name == BIAS_CELL && desc.inputs.contains(p))).cloned().collect()
}

fn lef_area(file: &Path) -> Result<f64> {
    let text = std::fs::read_to_string(file).map_err(|e| io_error(file, e))?;
    for line in text.lines() {
        if let ["SIZE", w, "BY", h, ..] = line.split_whitespace().collect::<Vec<_>>()[..] {
            if let (Ok(w), Ok(h)) = (w.parse::<f64>(), h.parse::<f64>()) {
                return Ok(w * h);
            }
        }
    }
    Err(io_error(file, "no SIZE line"))
}

fn extracted_ports(file: &Path, name: &str) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(file).map_err(|e| io_error(file, e))?;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == name {
            return Ok(words[2..].iter().map(|w| w.to_string()).collect());
        }
    }
    Err(io_error(file, format!("no .subckt {name}")))
}

fn prepare(options: &Options, all: &BTreeMap<String, Desc>, name: &str) -> Result<Cell> {
    let desc = all.get(name).ok_or_else(|| cell_error(name, format!("has no description in {}", options.cells.display())))?;
    if desc.kind == Kind::Slice {
        return Err(cell_error(name, "is a slice; Liberty holds the row cells"));
    }
    let logic = match desc.function {
        Some(_) => Some(logic(desc).map_err(|e| cell_error(name, e))?),
        None => None,
    };
    let mut netlists = Vec::new();
    for cell in [name, BIAS_CELL] {
        let file = options.out.join("extracted").join(format!("{cell}.spice"));
        if cell == name {
            let ports = extracted_ports(&file, cell)?;
            if ports != desc.ports {
                return Err(cell_error(name, format!("{} has the ports {}, the description {}", file.display(), ports.join(" "), desc.ports.join(" "))));
            }
        } else if !file.is_file() {
            return Err(io_error(&file, "no such file"));
        }
        let file = file.canonicalize().map_err(|e| io_error(&file, e))?;
        if !netlists.contains(&file) {
            netlists.push(file);
        }
    }
    let area = lef_area(&options.out.join("lef").join(format!("{name}.lef")))?;
    Ok(Cell { desc: desc.clone(), logic, area, netlists })
}

struct Run<'a> {
    cells: &'a BTreeMap<String, Cell>,
    corner: Corner,
    dir: PathBuf,
    seconds: Mutex<BTreeMap<String, (usize, f64)>>,
}

impl Run<'_> {
    /// Runs the jobs on `workers` threads, one ngspice a thread, and returns their outcomes in
    /// the order of the jobs, or every failure.
    fn all(&self, jobs: &[Job], workers: usize) -> std::result::Result<Vec<Outcome>, Vec<Error>> {
        let next = AtomicUsize::new(0);
        let results: Vec<Mutex<Option<Result<Outcome>>>> = jobs.iter().map(|_| Mutex::new(None)).collect();
        std::thread::scope(|scope| {
            for _ in 0..workers.max(1) {
                scope.spawn(|| loop {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    let Some(job) = jobs.get(index) else { break };
                    let cell = &self.cells[&job.cell];
                    let bench = Bench { desc: &cell.desc, logic: cell.logic.as_ref(), corner: self.corner, netlists: cell.netlists.clone() };
                    let started = Instant::now();
                    let outcome = run_job(&bench, job, &self.dir.join(&job.cell).join(job.folder()));
                    let mut seconds = self.seconds.lock().expect("a worker panicked");
                    let entry = seconds.entry(job.cell.clone()).or_default();
                    entry.0 += 1;
                    entry.1 += started.elapsed().as_secs_f64();
                    drop(seconds);
                    *results[index].lock().expect("a worker panicked") = Some(outcome);
                });
            }
        });
        let mut outcomes = Vec::new();
        let mut failures = Vec::new();
        for result in results {
            match result.into_inner().expect("a worker panicked") {
                Some(Ok(outcome)) => outcomes.push(outcome),
                Some(Err(e)) => failures.push(e),
                None => failures.push(io_error(&self.dir, "a job was not run")),
            }
        }
        if failures.is_empty() {
            Ok(outcomes)
        } else {
            Err(failures)
        }
    }
}

/// The state of the other pairs chosen for each arc pin and edge.
type Choice = BTreeMap<(usize, usize, bool), Vec<bool>>;

fn reference_jobs(name: &str, logic: &Logic) -> Vec<Job> {
    let mut jobs = Vec::new();
    for pair in 0..logic.inputs.len() {
        let mut states: Vec<Vec<bool>> = Vec::new();
        for arc in logic.arcs.iter().filter(|a| a.input == pair) {
            for state in &arc.states {
                if !states.contains(state) {
                    states.push(state.clone());
                }
            }
        }
        if states.is_empty() {
            states.push(vec![false; logic.inputs.len()]);
        }
        for state in states {
            jobs.push(Job { cell: name.to_string(), task: Task::Edges { pair, state, slew: REFERENCE.0, loads: vec![REFERENCE.1] } });
        }
    }
    jobs
}

/// For each arc, pin and edge, the state whose delay at the reference point is the greatest.
fn choose(logic: &Logic, reference: &[(Job, Outcome)]) -> std::result::Result<Choice, String> {
    let pins = logic.pins();
    let mut choice = Choice::new();
    for arc in &logic.arcs {
        for (index, pin) in pins.iter().enumerate().filter(|(_, p)| p.output == arc.output) {
            for (edge, up) in [(0, true), (1, false)] {
                let mut states = Vec::new();
                let mut delays = Vec::new();
                for (job, outcome) in reference {
                    if let (Task::Edges { pair, state, .. }, Outcome::Edges(found)) = (&job.task, outcome) {
                        if *pair == arc.input && arc.states.contains(state) {
                            states.push(state.clone());
                            delays.push(found[0][edge].delay[index]);
                        }
                    }
                }
                let best = slowest(&delays).ok_or_else(|| format!("no delay of {} from {} was measured", pin.name, logic.inputs[arc.input].p))?;
                choice.insert((index, arc.input, up), states[best].clone());
            }
        }
    }
    Ok(choice)
}

fn grid_jobs(name: &str, choice: &Choice) -> Vec<Job> {
    let mut wanted: Vec<(usize, Vec<bool>)> = Vec::new();
    for ((_, pair, _), state) in choice {
        if !wanted.contains(&(*pair, state.clone())) {
            wanted.push((*pair, state.clone()));
        }
    }
    let mut jobs = Vec::new();
    for (pair, state) in wanted {
        for slew in 0..SLEWS_NS.len() {
            let loads = (0..LOADS_PF.len()).collect();
            jobs.push(Job { cell: name.to_string(), task: Task::Edges { pair, state: state.clone(), slew, loads } });
        }
    }
    jobs
}

fn table(values: impl Fn(usize, usize) -> f64) -> Table {
    let mut table = Table::default();
    for slew in 0..SLEWS_NS.len() {
        for load in 0..LOADS_PF.len() {
            table.values[slew][load] = values(slew, load);
        }
    }
    table
}

/// The cell of one corner's Liberty from its outcomes.
fn assemble(cell: &Cell, reference: &[(Job, Outcome)], grid: &[(Job, Outcome)], leakage: &[f64], bias: &[(String, f64)], choice: &Choice) -> LibCell {
    let desc = &cell.desc;
    let mut lib = LibCell { name: desc.name.clone(), area: cell.area, ..Default::default() };
    let pf = |farad: f64| farad * 1e12;
    let nw = |watt: f64| watt * 1e9;
    lib.leakage = nw(leakage.iter().sum::<f64>() / leakage.len() as f64);

    let Some(logic) = &cell.logic else {
        for port in desc.ports.iter().filter(|p| ![SUPPLY, GROUND].contains(&p.as_str())) {
            let capacitance = bias.iter().find(|(p, _)| p == port).map_or(0.0, |(_, c)| pf(*c));
            let direction = if desc.inputs.contains(port) { "input" } else { "inout" };
            lib.inputs.push(InputPin { name: port.clone(), direction: direction.to_string(), capacitance });
        }
        return lib;
    };

    for (code, power) in sense::codes(logic.inputs.len()).iter().zip(leakage) {
        let when: Vec<String> = logic.inputs.iter().zip(code).map(|(p, b)| if *b { format!("{}&!{}", p.p, p.n) } else { format!("!{}&{}", p.p, p.n) }).collect();
        lib.states.push((when.join("&"), nw(*power)));
    }
    for (index, pair) in logic.inputs.iter().enumerate() {
        for (slot, pin) in [&pair.p, &pair.n].into_iter().enumerate() {
            let charges: Vec<f64> = reference
                .iter()
                .filter(|(job, _)| matches!(&job.task, Task::Edges { pair, .. } if *pair == index))
                .flat_map(|(_, outcome)| match outcome {
                    Outcome::Edges(found) => found.iter().flat_map(|edges| edges.iter().map(|e| e.charge[slot].abs())).collect(),
                    _ => Vec::new(),
                })
                .collect();
            let capacitance = pf(charges.iter().sum::<f64>() / charges.len().max(1) as f64 / INPUT_SWING);
            lib.inputs.push(InputPin { name: pin.clone(), direction: "input".to_string(), capacitance });
        }
    }
    for (pin, capacitance) in bias {
        lib.inputs.push(InputPin { name: pin.clone(), direction: "input".to_string(), capacitance: pf(*capacitance) });
    }

    let pins = logic.pins();
    let switching_pins = |arc_input: usize| pins.iter().filter(|p| logic.arcs.iter().any(|a| a.output == p.output && a.input == arc_input)).count() as f64;
    for (index, pin) in pins.iter().enumerate() {
        let function = liberty::function(&logic.functions[pin.output], &logic.inputs, pin.n);
        let mut out = OutputPin { name: pin.name.clone(), function, arcs: Vec::new() };
        for arc in logic.arcs.iter().filter(|a| a.output == pin.output) {
            let related = if pin.n { &logic.inputs[arc.input].n } else { &logic.inputs[arc.input].p };
            let mut entry = Arc { related: related.clone(), positive: arc.sense == Sense::Positive, ..Default::default() };
            for (edge, up) in [(0, true), (1, false)] {
                let state = &choice[&(index, arc.input, up)];
                let find = |slew: usize| {
                    grid.iter()
                        .find_map(|(job, outcome)| match (&job.task, outcome) {
                            (Task::Edges { pair, state: s, slew: k, .. }, Outcome::Edges(found)) if *pair == arc.input && s == state && *k == slew => Some(found),
                            _ => None,
                        })
                        .expect("every chosen state has a grid")
                };
                let delay = table(|s, l| find(s)[l][edge].delay[index] * 1e9);
                let slew = table(|s, l| find(s)[l][edge].slew[index] * 1e9);
                let energy = table(|s, l| find(s)[l][edge].energy * 1e12 / switching_pins(arc.input));
                if logic.rises(arc, pin, up) {
                    (entry.cell_rise, entry.rise_transition, entry.rise_power) = (delay, slew, energy);
                } else {
                    (entry.cell_fall, entry.fall_transition, entry.fall_power) = (delay, slew, energy);
                }
            }
            out.arcs.push(entry);
        }
        lib.outputs.push(out);
    }
    lib
}

fn corner_library(options: &Options, cells: &BTreeMap<String, Cell>, corner: Corner) -> std::result::Result<(Library, BTreeMap<String, (usize, f64)>), Vec<Error>> {
    let run = Run { cells, corner, dir: options.out.join("characterise").join(corner.name), seconds: Mutex::new(BTreeMap::new()) };

    // the reference point of every state, leakage and the bias pins
    let mut first: Vec<Job> = Vec::new();
    for (name, cell) in cells {
        if let Some(logic) = &cell.logic {
            first.extend(reference_jobs(name, logic));
        }
        first.push(Job { cell: name.clone(), task: Task::Leakage });
        first.extend(bias_pins(&cell.desc).into_iter().map(|pin| Job { cell: name.clone(), task: Task::Bias { pin } }));
    }
    let outcomes = run.all(&first, options.jobs)?;
    let first: Vec<(Job, Outcome)> = first.into_iter().zip(outcomes).collect();

    // the tables of the slowest states
    let mut choices = BTreeMap::new();
    let mut second = Vec::new();
    let mut failures = Vec::new();
    for (name, cell) in cells {
        if let Some(logic) = &cell.logic {
            let reference: Vec<(Job, Outcome)> = first.iter().filter(|(j, _)| &j.cell == name && matches!(j.task, Task::Edges { .. })).cloned().collect();
            match choose(logic, &reference) {
                Ok(choice) => {
                    second.extend(grid_jobs(name, &choice));
                    choices.insert(name.clone(), choice);
                }
                Err(e) => failures.push(cell_error(name, format!("at {}: {e}", corner.name))),
            }
        }
    }
    if !failures.is_empty() {
        return Err(failures);
    }
    let outcomes = run.all(&second, options.jobs)?;
    let second: Vec<(Job, Outcome)> = second.into_iter().zip(outcomes).collect();

    let mut library = Library { corner, slews: SLEWS_NS.to_vec(), loads: LOADS_PF.to_vec(), cells: Vec::new() };
    for (name, cell) in cells {
        let of = |list: &[(Job, Outcome)]| list.iter().filter(|(j, _)| &j.cell == name).cloned().collect::<Vec<_>>();
        let mine = of(&first);
        let reference: Vec<(Job, Outcome)> = mine.iter().filter(|(j, _)| matches!(j.task, Task::Edges { .. })).cloned().collect();
        let leakage = mine.iter().find_map(|(_, o)| if let Outcome::Leakage(p) = o { Some(p.clone()) } else { None }).unwrap_or_default();
        let bias: Vec<(String, f64)> = mine
            .iter()
            .filter_map(|(j, o)| match (&j.task, o) {
                (Task::Bias { pin }, Outcome::Bias(c)) => Some((pin.clone(), *c)),
                _ => None,
            })
            .collect();
        let empty = Choice::new();
        let choice = choices.get(name).unwrap_or(&empty);
        library.cells.push(assemble(cell, &reference, &of(&second), &leakage, &bias, choice));
    }
    let seconds = run.seconds.into_inner().expect("a worker panicked");
    Ok((library, seconds))
}

pub fn library_file(out: &Path, corner: &Corner) -> PathBuf {
    out.join("lib").join(format!("odlay_{}.lib", corner.label()))
}

/// Characterises the named row cells, or every row cell, at tt and ss and writes each corner's
/// Liberty, and the Verilog models once both corners are written.
pub fn run(options: &Options) -> Result<()> {
    let all = crate::descriptions(options.cells)?;
    sense::check_fixture(&all)?;
    let names: Vec<String> = if options.names.is_empty() {
        all.values().filter(|d| d.kind != Kind::Slice).map(|d| d.name.clone()).collect()
    } else {
        options.names.to_vec()
    };
    let mut cells = BTreeMap::new();
    for name in &names {
        cells.insert(name.clone(), prepare(options, &all, name)?);
    }

    let mut libraries = Vec::new();
    let mut failures: Vec<String> = Vec::new();
    let mut times = String::new();
    for corner in CORNERS {
        let file = library_file(options.out, &corner);
        let started = Instant::now();
        match corner_library(options, &cells, corner) {
            Ok((library, seconds)) => {
                crate::write_file(&file, liberty::write(&library).as_bytes())?;
                println!("wrote {} in {:.0} s", file.display(), started.elapsed().as_secs_f64());
                for (name, (count, spent)) in seconds {
                    times += &format!("{name} {} {count} runs {spent:.1} s\n", corner.name);
                }
                libraries.push(library);
            }
            Err(errors) => {
                if file.exists() {
                    std::fs::remove_file(&file).map_err(|e| io_error(&file, e))?;
                }
                failures.push(format!("{}: nothing written, {} failed:", corner.name, errors.len()));
                failures.extend(errors.iter().map(|e| format!("  {e}")));
            }
        }
    }
    print!("{times}");
    crate::write_file(&options.out.join("characterise").join("times.txt"), times.as_bytes())?;
    if !failures.is_empty() {
        return Err(io_error(&options.out.join("characterise"), format!("characterisation failed\n{}", failures.join("\n"))));
    }

    for cell in cells.values() {
        if let Some(logic) = &cell.logic {
            let text = liberty::verilog(&cell.desc, logic, &libraries).map_err(|e| cell_error(&cell.desc.name, e))?;
            crate::write_file(&options.out.join("verilog").join(format!("{}.v", cell.desc.name)), text.as_bytes())?;
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn describe(text: &str) -> Desc {
        toml::from_str(text).unwrap()
    }

    fn cout() -> Desc {
        describe(
            r#"name = "MAJ"
kind = "cml"
ports = ["X0P", "X0N", "X1P", "X1N", "X2P", "X2N", "CP", "CN", "VBN", "VDD", "VSS"]
inputs = ["X0P", "X0N", "X1P", "X1N", "X2P", "X2N"]
outputs = ["CP", "CN"]
function = "CP = X0P & X1P | X0P & X2P | X1P & X2P"
"#,
        )
    }

    #[test]
    fn majority_arcs_are_positive_with_two_side_states() {
        let logic = logic(&cout()).unwrap();
        assert_eq!(logic.arcs.len(), 3);
        for arc in &logic.arcs {
            assert_eq!(arc.sense, Sense::Positive);
            assert_eq!(arc.states.len(), 2, "{arc:?}");
            for state in &arc.states {
                assert!(!state[arc.input]);
                assert_eq!(state.iter().filter(|b| **b).count(), 1, "one other input high: {state:?}");
            }
        }
        let names: Vec<String> = logic.pins().into_iter().map(|p| p.name).collect();
        assert_eq!(names, ["CP", "CN"]);
    }

    #[test]
    fn senses_and_directions() {
        let mut desc = cout();
        desc.function = Some("CP = !X0P & !X1P & !X2P".to_string());
        let logic = logic(&desc).unwrap();
        assert!(logic.arcs.iter().all(|a| a.sense == Sense::Negative && a.states.len() == 1));
        let pins = logic.pins();
        assert!(!logic.rises(&logic.arcs[0], &pins[0], true), "a negative P leg falls as its input rises");
        assert!(logic.rises(&logic.arcs[0], &pins[1], true), "and its N leg rises");

        desc.function = Some("CP = X0P ^ X1P".to_string());
        assert!(super::logic(&desc).unwrap_err().contains("not unate"));
        desc.function = Some("CP = X0P".to_string());
        assert_eq!(super::logic(&desc).unwrap().arcs.len(), 1, "inputs the function does not read have no arc");
        desc.function = None;
        assert!(super::logic(&desc).unwrap_err().contains("no function"));
    }

    #[test]
    fn slowest_in_either_order() {
        assert_eq!(slowest(&[70.0, 66.0]), Some(0));
        assert_eq!(slowest(&[66.0, 70.0]), Some(1));
        assert_eq!(slowest(&[f64::NAN, 66.0]), Some(1));
        assert_eq!(slowest(&[70.0, 70.0]), Some(0));
        assert_eq!(slowest(&[f64::NAN]), None);
        assert_eq!(slowest(&[]), None);
    }

    fn buffer() -> Logic {
        logic(&describe(
            r#"name = "BUF"
kind = "cml"
ports = ["AP", "AN", "YP", "YN", "VBN", "VDD", "VSS"]
inputs = ["AP", "AN"]
outputs = ["YP", "YN"]
function = "YP = AP"
"#,
        ))
        .unwrap()
    }

    /// A buffer's up edge, written as ngspice would: the input ramps over 10 to 20 ps, YP rises
    /// from 0.9 to 1.2 V over 40 to 60 ps and YN falls over 30 to 70 ps. The supply draws 40 uA
    /// but for a triangle of 100 uA over 20 to 40 ps, and AP takes a triangle of 30 uA over 10 to
    /// 30 ps.
    fn buffer_waves() -> Waves {
        let mut text = String::from("time v(yp) v(yn) i(vcell) i(vin_ap) i(vin_an)\n");
        for (t, yp, yn, i, q) in [
            (0.0, 0.9, 1.2, -40e-6, 0.0),
            (10e-12, 0.9, 1.2, -40e-6, 0.0),
            (20e-12, 0.9, 1.2, -40e-6, -30e-6),
            (30e-12, 0.9, 1.2, -140e-6, 0.0),
            (40e-12, 0.9, 1.125, -40e-6, 0.0),
            (60e-12, 1.2, 0.975, -40e-6, 0.0),
            (70e-12, 1.2, 0.9, -40e-6, 0.0),
            (100e-12, 1.2, 0.9, -40e-6, 0.0),
        ] {
            text += &format!("{t:e} {yp} {yn} {i:e} {q:e} 0\n");
        }
        Waves::parse(&text).unwrap()
    }

    #[test]
    fn an_edge_is_measured_at_half_swing_and_twenty_to_eighty() {
        let logic = buffer();
        let edge = measure(&buffer_waves(), &logic, 0, true, 10e-12, 10e-12, 100e-12, 2e-15, 1.2).unwrap();
        // the input crosses at 15 ps; YP at 50 ps; YN at 50 ps
        assert!((edge.delay[0] - 35e-12).abs() < 1e-15, "{:?}", edge.delay);
        assert!((edge.delay[1] - 35e-12).abs() < 1e-15, "{:?}", edge.delay);
        // YP: 20 % at 44 ps, 80 % at 56 ps; YN: 80 % (1.14 V) at 38 ps, 20 % (0.96 V) at 62 ps
        assert!((edge.slew[0] - 12e-12).abs() < 1e-15, "{:?}", edge.slew);
        assert!((edge.slew[1] - 24e-12).abs() < 1e-15, "{:?}", edge.slew);
        // 1 fC at 1.2 V is 1.2 fJ, less 2 fF times 1.2 V squared for YP, 2.88 fJ
        assert!((edge.energy + 1.68e-15).abs() < 1e-21, "{}", edge.energy);
        // 0.3 fC into AP
        assert!((edge.charge[0] - 0.3e-15).abs() < 1e-21, "{:?}", edge.charge);
    }

    #[test]
    fn an_edge_of_the_wrong_sense_or_too_small_fails() {
        let logic = buffer();
        let error = measure(&buffer_waves(), &logic, 0, false, 10e-12, 10e-12, 100e-12, 2e-15, 1.2).unwrap_err();
        assert!(error.contains("YP should fall"), "{error}");
        let small = Waves::parse("time v(yp) v(yn) i(vcell) i(vin_ap) i(vin_an)\n0 0.9 1.2 0 0 0\n1e-10 0.95 1.15 0 0 0\n").unwrap();
        assert!(measure(&small, &logic, 0, true, 1e-11, 0.0, 1e-10, 2e-15, 1.2).unwrap_err().contains("should rise"));
        let missing = Waves::parse("time v(yp) i(vcell)\n0 0.9 0\n1e-10 1.2 0\n").unwrap();
        assert!(measure(&missing, &logic, 0, true, 1e-11, 0.0, 1e-10, 2e-15, 1.2).unwrap_err().contains("no column"));
    }

    #[test]
    fn timeline_leaves_the_settling_time_after_each_ramp() {
        let ramp = ramp_of(4);
        assert!((ramp - 0.5e-9 / 0.6).abs() < 1e-18);
        let [up, down, end] = timeline(ramp);
        assert!((down - up - ramp - SETTLE_S).abs() < 1e-18 && (end - down - ramp - SETTLE_S).abs() < 1e-18);
    }
}
