use crate::cdl::{self, Subckt};
use crate::cell::Desc;
use crate::error::{cell_error, Error, Result};
use crate::spice::{self, Corner};
use std::collections::BTreeMap;
use std::path::Path;

/// Half the least single-ended swing the specification allows (240 mV), which is also the least
/// differential of a right output.
pub const THRESHOLD_MV: f64 = 120.0;

/// A single-ended CMOS output must settle within this share of the supply of a rail, as signoff's
/// logic check asks; it is judged from vdd/2 against the rest of the half supply.
pub const RAIL_SHARE: f64 = 0.1;

/// A cell of more input pairs is refused; 2^10 operating points still fit one ngspice run.
pub const MAX_PAIRS: usize = 10;

/// Input levels of signoff's DLY1 entry: a 1 is P at vdd and N at vdd - 0.3 V.
pub const INPUT_SWING: f64 = 0.3;

pub const SUPPLY: &str = "VDD";
pub const GROUND: &str = "VSS";
pub const BIAS: &str = "VBN";
pub const BIAS_CELL: &str = "BIASREF";

// function grammar

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Input(usize),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn eval(&self, code: &[bool]) -> bool {
        match self {
            Expr::Input(i) => code[*i],
            Expr::Not(a) => !a.eval(code),
            Expr::And(a, b) => a.eval(code) & b.eval(code),
            Expr::Xor(a, b) => a.eval(code) ^ b.eval(code),
            Expr::Or(a, b) => a.eval(code) | b.eval(code),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Symbol(char),
}

fn tokens(text: &str) -> std::result::Result<Vec<(usize, Token)>, String> {
    let mut found = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c.is_whitespace() {
            i += 1;
        } else if "!&^|()=;".contains(c) {
            found.push((i + 1, Token::Symbol(c)));
            i += 1;
        } else if c.is_ascii_alphabetic() || c == '_' {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') {
                i += 1;
            }
            found.push((start + 1, Token::Name(chars[start..i].iter().collect())));
        } else {
            return Err(format!("unexpected '{c}' at column {}", i + 1));
        }
    }
    Ok(found)
}

struct Parser<'a> {
    tokens: Vec<(usize, Token)>,
    at: usize,
    inputs: &'a [Pair],
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|(_, t)| t)
    }

    fn place(&self) -> String {
        match self.tokens.get(self.at) {
            Some((column, _)) => format!("column {column}"),
            None => "the end".to_string(),
        }
    }

    fn take_symbol(&mut self, symbol: char) -> bool {
        if self.peek() == Some(&Token::Symbol(symbol)) {
            self.at += 1;
            true
        } else {
            false
        }
    }

    fn binary(&mut self, symbol: char, next: fn(&mut Self) -> std::result::Result<Expr, String>, join: fn(Box<Expr>, Box<Expr>) -> Expr) -> std::result::Result<Expr, String> {
        let mut left = next(self)?;
        while self.take_symbol(symbol) {
            let right = next(self)?;
            left = join(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn or(&mut self) -> std::result::Result<Expr, String> {
        self.binary('|', Self::xor, Expr::Or)
    }

    fn xor(&mut self) -> std::result::Result<Expr, String> {
        self.binary('^', Self::and, Expr::Xor)
    }

    fn and(&mut self) -> std::result::Result<Expr, String> {
        self.binary('&', Self::unary, Expr::And)
    }

    fn unary(&mut self) -> std::result::Result<Expr, String> {
        let place = self.place();
        match self.peek().cloned() {
            Some(Token::Symbol('!')) => {
                self.at += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some(Token::Symbol('(')) => {
                self.at += 1;
                let inner = self.or()?;
                if !self.take_symbol(')') {
                    return Err(format!("expected ')' at {}", self.place()));
                }
                Ok(inner)
            }
            Some(Token::Name(name)) => {
                self.at += 1;
                if let Some(i) = self.inputs.iter().position(|p| p.p == name) {
                    Ok(Expr::Input(i))
                } else if self.inputs.iter().any(|p| p.n == name) {
                    Err(format!("{name} at {place} is an N input; a function names the P side only"))
                } else {
                    Err(format!("unknown input {name} at {place}"))
                }
            }
            Some(Token::Symbol(c)) => Err(format!("unexpected '{c}' at {place}")),
            None => Err("the function ends where an input was expected".to_string()),
        }
    }
}

/// The function of each P output, in the order of `outputs`, from `OUT = expr; ...`.
pub fn parse_function(text: &str, inputs: &[Pair], outputs: &[Pair]) -> std::result::Result<Vec<Expr>, String> {
    let mut parser = Parser { tokens: tokens(text)?, at: 0, inputs };
    let mut found: Vec<Option<Expr>> = vec![None; outputs.len()];
    loop {
        let place = parser.place();
        let output = match parser.peek().cloned() {
            Some(Token::Name(name)) => name,
            Some(Token::Symbol(c)) => return Err(format!("expected an output name at {place}, found '{c}'")),
            None => return Err("the function is empty".to_string()),
        };
        parser.at += 1;
        let index = outputs.iter().position(|p| p.p == output).ok_or_else(|| format!("{output} at {place} is not a P output of the cell"))?;
        if !parser.take_symbol('=') {
            return Err(format!("expected '=' after {output} at {}", parser.place()));
        }
        let expr = parser.or()?;
        if found[index].replace(expr).is_some() {
            return Err(format!("{output} is given two functions"));
        }
        match parser.peek() {
            None => break,
            Some(Token::Symbol(';')) => {
                parser.at += 1;
                if parser.peek().is_none() {
                    break;
                }
            }
            Some(_) => return Err(format!("expected ';' or an operator at {}", parser.place())),
        }
    }
    outputs.iter().zip(found).map(|(pair, expr)| expr.ok_or_else(|| format!("output {} has no function", pair.p))).collect()
}

// input and output pairs

/// A P and N pair of ports, or a single CMOS output, whose `n` is empty.
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub p: String,
    pub n: String,
}

impl Pair {
    pub fn single(&self) -> bool {
        self.n.is_empty()
    }
}

/// Ports paired by the suffixes P and N, in the order of the P names.
pub fn pairs(names: &[String], what: &str) -> std::result::Result<Vec<Pair>, String> {
    let mut found = Vec::new();
    for name in names {
        let partner = |suffix: char, other: &str| name.strip_suffix(suffix).map(|base| format!("{base}{other}")).filter(|n| names.contains(n));
        if let Some(n) = partner('P', "N") {
            found.push(Pair { p: name.clone(), n });
        } else if partner('N', "P").is_none() {
            return Err(format!("{what} {name} is not one of a P and N pair"));
        }
    }
    Ok(found)
}

/// Output pairs, and single CMOS outputs whose names end in neither P nor N, in the order given.
pub fn output_ports(names: &[String]) -> std::result::Result<Vec<Pair>, String> {
    let lettered = |n: &String| n.ends_with('P') || n.ends_with('N');
    let paired = pairs(&names.iter().filter(|n| lettered(n)).cloned().collect::<Vec<_>>(), "output")?;
    let mut found = Vec::new();
    for name in names {
        if let Some(pair) = paired.iter().find(|p| &p.p == name) {
            found.push(pair.clone());
        } else if !lettered(name) {
            found.push(Pair { p: name.clone(), n: String::new() });
        }
    }
    Ok(found)
}

/// The least distance from vdd/2, in mV, at which an output of this kind reads as a level.
pub fn threshold_mv(output: &Pair, vdd: f64) -> f64 {
    if output.single() {
        (0.5 - RAIL_SHARE) * vdd * 1e3
    } else {
        THRESHOLD_MV
    }
}

/// Every combination of `count` pairs; the first pair is the most significant bit.
pub fn codes(count: usize) -> Vec<Vec<bool>> {
    (0..1usize << count).map(|code| (0..count).map(|bit| code >> (count - 1 - bit) & 1 == 1).collect()).collect()
}

// decision

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Verdict {
    Right,
    Wrong,
    Undecided,
}

impl Verdict {
    fn word(self) -> &'static str {
        match self {
            Verdict::Right => "right",
            Verdict::Wrong => "wrong",
            Verdict::Undecided => "undecided",
        }
    }
}

/// An output is 1 at a differential of at least the threshold, 0 at most its negative, and
/// undecided between.
pub fn decide(differential_mv: f64, expected: bool, threshold_mv: f64) -> Verdict {
    let value = if differential_mv >= threshold_mv {
        true
    } else if differential_mv <= -threshold_mv {
        false
    } else {
        return Verdict::Undecided;
    };
    if value == expected {
        Verdict::Right
    } else {
        Verdict::Wrong
    }
}

/// The differential in the direction the function asks for.
pub fn margin(differential_mv: f64, expected: bool) -> f64 {
    if expected {
        differential_mv
    } else {
        -differential_mv
    }
}

/// Index of the least margin, the first of equal ones.
pub fn least(margins: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (i, m) in margins.iter().enumerate() {
        if best.is_none_or(|b| *m < margins[b]) {
            best = Some(i);
        }
    }
    best
}

// one cell

struct Plan {
    inputs: Vec<Pair>,
    outputs: Vec<Pair>,
    functions: Vec<Expr>,
    codes: Vec<Vec<bool>>,
}

fn plan(desc: &Desc) -> std::result::Result<Plan, String> {
    let function = desc.function.as_ref().ok_or("has no function to check")?;
    let inputs = pairs(&desc.inputs, "input")?;
    let outputs = output_ports(&desc.outputs)?;
    if outputs.is_empty() {
        return Err("has no output".to_string());
    }
    if inputs.len() > MAX_PAIRS {
        return Err(format!("has {} input pairs, more than the {MAX_PAIRS} the sense check runs", inputs.len()));
    }
    for port in &desc.ports {
        let known = desc.inputs.contains(port) || desc.outputs.contains(port) || [SUPPLY, GROUND, BIAS].contains(&port.as_str());
        if !known {
            return Err(format!("port {port} is no input or output pair, supply or bias, so the sense check cannot drive it"));
        }
    }
    for port in desc.inputs.iter().chain(&desc.outputs) {
        if !desc.ports.contains(port) {
            return Err(format!("{port} is no port of the cell"));
        }
    }
    let functions = parse_function(function, &inputs, &outputs).map_err(|e| format!("function \"{function}\": {e}"))?;
    let codes = codes(inputs.len());
    Ok(Plan { inputs, outputs, functions, codes })
}

/// The CDL subcircuits of the cell, of every described cell that it instances, and of the bias
/// reference. Names that are no described cell are left to ngspice as kit devices.
fn schematics(cells: &Path, all: &BTreeMap<String, Desc>, name: &str) -> Result<Vec<Subckt>> {
    let mut queue = vec![name.to_string(), BIAS_CELL.to_string()];
    let mut read: Vec<String> = Vec::new();
    let mut found: Vec<(Subckt, String)> = Vec::new();
    while let Some(next) = queue.pop() {
        if read.contains(&next) {
            continue;
        }
        let desc = all.get(&next).ok_or_else(|| cell_error(&next, format!("has no description in {}", cells.display())))?;
        let file = cells.join(format!("{next}.cdl"));
        for subckt in cdl::read(&file, &next, &desc.ports)? {
            if let Some((_, other)) = found.iter().find(|(s, _)| s.name == subckt.name) {
                return Err(cell_error(name, format!(".SUBCKT {} is in {other} and in {}", subckt.name, file.display())));
            }
            queue.extend(subckt.instances.iter().filter(|c| all.contains_key(*c)).cloned());
            found.push((subckt, file.display().to_string()));
        }
        read.push(next);
    }
    Ok(found.into_iter().map(|(s, _)| s).collect())
}

fn level(corner: &Corner, high: bool) -> String {
    format!("{:.4}", if high { corner.vdd } else { corner.vdd - INPUT_SWING })
}

fn figure(code: usize, output: &Pair) -> String {
    format!("c{code}_{}", output.p.to_lowercase())
}

fn source(input: &str) -> String {
    format!("vin_{}", input.to_lowercase())
}

fn deck(desc: &Desc, plan: &Plan, subckts: &[Subckt], corner: &Corner) -> Result<String> {
    let mut text = spice::header(&format!("sense {} at {}", desc.name, corner.name), corner)?;
    for subckt in subckts {
        text += "\n";
        text += &subckt.spice();
    }

    text += &format!("\nvsupply {SUPPLY} 0 {}\nvground {GROUND} 0 0\n", corner.vdd);
    text += &format!("xbias iref {BIAS} {SUPPLY} {GROUND} {BIAS_CELL}\nibias {SUPPLY} iref 10u\n");
    for pair in &plan.inputs {
        text += &format!("{} {} 0 {}\n", source(&pair.p), pair.p, level(corner, true));
        text += &format!("{} {} 0 {}\n", source(&pair.n), pair.n, level(corner, false));
    }
    text += &format!("xdut {} {}\n", desc.ports.join(" "), desc.name);

    // one operating point a code
    text += "\n.control\nset num_threads=1\n";
    for (index, code) in plan.codes.iter().enumerate() {
        for (pair, bit) in plan.inputs.iter().zip(code) {
            text += &format!("alter {} dc={}\n", source(&pair.p), level(corner, *bit));
            text += &format!("alter {} dc={}\n", source(&pair.n), level(corner, !*bit));
        }
        text += "op\n";
        for output in &plan.outputs {
            let name = figure(index, output);
            let against = if output.single() { format!("{}", corner.vdd / 2.0) } else { format!("v({})", output.n) };
            text += &format!("let {name} = v({}) - {against}\nprint {name}\n", output.p);
        }
    }
    text += ".endc\n.end\n";
    Ok(text)
}

fn code_text(plan: &Plan, code: &[bool]) -> String {
    let bits: Vec<String> = plan.inputs.iter().zip(code).map(|(pair, bit)| format!("{}={}", pair.p, u8::from(*bit))).collect();
    bits.join(" ")
}

/// The report of one cell and whether it passes.
fn judge(desc: &Desc, plan: &Plan, figures: &spice::Figures, corner: &Corner) -> std::result::Result<(String, bool), String> {
    let mut text = format!("{} at {} ({} V, {} C), threshold {THRESHOLD_MV} mV", desc.name, corner.name, corner.vdd, corner.temp);
    if plan.outputs.iter().any(Pair::single) {
        text += &format!(", CMOS outputs within {:.0} % of a rail", RAIL_SHARE * 100.0);
    }
    text += "\n";
    let mut margins = Vec::new();
    let mut places = Vec::new();
    let (mut wrong, mut undecided) = (0, 0);
    for (index, code) in plan.codes.iter().enumerate() {
        let mut parts = Vec::new();
        for (output, function) in plan.outputs.iter().zip(&plan.functions) {
            let differential = figures.get(&figure(index, output))? * 1e3;
            let expected = function.eval(code);
            let verdict = decide(differential, expected, threshold_mv(output, corner.vdd));
            match verdict {
                Verdict::Wrong => wrong += 1,
                Verdict::Undecided => undecided += 1,
                Verdict::Right => {}
            }
            let from = if output.single() { " from vdd/2" } else { "" };
            parts.push(format!("{} {differential:+.1} mV{from}, expected {}, {}", output.p, u8::from(expected), verdict.word()));
            margins.push(margin(differential, expected));
            places.push(format!("{} at {}", output.p, code_text(plan, code)));
        }
        text += &format!("{}: {}\n", code_text(plan, code), parts.join("; "));
    }
    let worst = least(&margins).ok_or("judged no output")?;
    text += &format!("least margin {:.1} mV, {}\n", margins[worst], places[worst]);
    let pass = wrong == 0 && undecided == 0;
    if pass {
        text += &format!("{}: pass\n", desc.name);
    } else {
        text += &format!("{}: FAIL, {wrong} wrong and {undecided} undecided of {}\n", desc.name, margins.len());
    }
    Ok((text, pass))
}

/// The bias reference of the fixture must have the ports that the fixture's line gives it.
pub fn check_fixture(all: &BTreeMap<String, Desc>) -> Result<()> {
    let fixture = ["IREF", BIAS, SUPPLY, GROUND];
    match all.get(BIAS_CELL) {
        Some(bias) if bias.ports == fixture => Ok(()),
        Some(_) => Err(cell_error(BIAS_CELL, format!("the bias fixture needs the ports {}", fixture.join(" ")))),
        None => Err(cell_error(BIAS_CELL, "has no description, and the bias fixture needs it")),
    }
}

fn check(cells: &Path, out: &Path, all: &BTreeMap<String, Desc>, name: &str, corner: &Corner) -> Result<(String, bool)> {
    let desc = all.get(name).ok_or_else(|| cell_error(name, format!("has no description in {}", cells.display())))?;
    let plan = plan(desc).map_err(|e| cell_error(name, e))?;
    check_fixture(all)?;
    let subckts = schematics(cells, all, name)?;
    let deck = deck(desc, &plan, &subckts, corner)?;
    let figures = spice::run(&out.join("sense").join(name), "sense", &deck)?;
    judge(desc, &plan, &figures, corner).map_err(|e| cell_error(name, e))
}

/// Checks the named cells, or every cell with a function, and fails if any cell fails.
pub fn run(cells: &Path, out: &Path, names: &[String]) -> Result<()> {
    let all = crate::descriptions(cells)?;
    let chosen: Vec<String> = if names.is_empty() {
        let skipped: Vec<&str> = all.values().filter(|d| d.function.is_none()).map(|d| d.name.as_str()).collect();
        if !skipped.is_empty() {
            println!("not checked, no function: {}", skipped.join(" "));
        }
        all.values().filter(|d| d.function.is_some()).map(|d| d.name.clone()).collect()
    } else {
        names.to_vec()
    };
    if chosen.is_empty() {
        return Err(Error::Io { path: cells.to_path_buf(), what: "no cell with a function to check".to_string() });
    }

    let mut failed = Vec::new();
    for name in &chosen {
        let (text, pass) = match check(cells, out, &all, name, &spice::TT) {
            Ok(result) => result,
            Err(Error::Cell { cell, what }) if cell == *name => (format!("{name}: FAIL, {what}\n"), false),
            Err(e) => (format!("{name}: FAIL, {e}\n"), false),
        };
        print!("{text}");
        crate::write_file(&out.join("sense").join(format!("{name}.txt")), text.as_bytes())?;
        if !pass {
            failed.push(name.clone());
        }
    }
    match failed.len() {
        0 => Ok(()),
        1 => Err(cell_error(&failed[0], "fails the sense check")),
        _ => Err(cell_error(&failed.join(", "), "fail the sense check")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    fn cout_pairs() -> (Vec<Pair>, Vec<Pair>) {
        let inputs = pairs(&names(&["X0P", "X0N", "X1P", "X1N", "X2P", "X2N"]), "input").unwrap();
        let outputs = pairs(&names(&["CP", "CN"]), "output").unwrap();
        (inputs, outputs)
    }

    #[test]
    fn majority_of_three() {
        let (inputs, outputs) = cout_pairs();
        let functions = parse_function("CP = X0P & X1P | X0P & X2P | X1P & X2P", &inputs, &outputs).unwrap();
        for code in codes(3) {
            let ones = code.iter().filter(|b| **b).count();
            assert_eq!(functions[0].eval(&code), ones >= 2, "{code:?}");
        }
    }

    #[test]
    fn precedence_is_not_and_xor_or() {
        let (inputs, outputs) = cout_pairs();
        let parsed = |text: &str| parse_function(text, &inputs, &outputs).unwrap().remove(0);
        let (a, b, c) = (|| Box::new(Expr::Input(0)), || Box::new(Expr::Input(1)), || Box::new(Expr::Input(2)));
        assert_eq!(parsed("CP = X0P | X1P ^ X2P"), Expr::Or(a(), Box::new(Expr::Xor(b(), c()))));
        assert_eq!(parsed("CP = X0P ^ X1P & X2P"), Expr::Xor(a(), Box::new(Expr::And(b(), c()))));
        assert_eq!(parsed("CP = !X0P & X1P"), Expr::And(Box::new(Expr::Not(a())), b()));
        assert_eq!(parsed("CP = !(X0P & X1P)"), Expr::Not(Box::new(Expr::And(a(), b()))));
        assert_eq!(parsed("CP = (X0P | X1P) & X2P;"), Expr::And(Box::new(Expr::Or(a(), b())), c()));
    }

    #[test]
    fn two_outputs_separated_by_semicolons() {
        let inputs = pairs(&names(&["AP0", "AN0", "AP1", "AN1"]), "input");
        assert!(inputs.is_err(), "AP0 pairs by its last letter only");
        let inputs = pairs(&names(&["A0P", "A0N", "A1P", "A1N"]), "input").unwrap();
        let outputs = pairs(&names(&["Y0P", "Y0N", "Y1P", "Y1N"]), "output").unwrap();
        let functions = parse_function("Y1P = A1P; Y0P = !A0P", &inputs, &outputs).unwrap();
        assert_eq!(functions, [Expr::Not(Box::new(Expr::Input(0))), Expr::Input(1)]);
    }

    #[test]
    fn garbled_functions_are_refused() {
        let inputs = pairs(&names(&["AP", "AN", "BP", "BN"]), "input").unwrap();
        let outputs = pairs(&names(&["YP", "YN", "ZP", "ZN"]), "output").unwrap();
        for (text, why) in [
            ("YP = AP &; ZP = BP", "unexpected ';'"),
            ("YP = AP & ; ZP = BP", "unexpected ';'"),
            ("YP = (AP | BP; ZP = BP", "expected ')'"),
            ("YP = AP BP; ZP = BP", "expected ';'"),
            ("YP AP; ZP = BP", "expected '='"),
            ("YP = AP + BP; ZP = BP", "unexpected '+'"),
            ("YP = CP; ZP = BP", "unknown input CP"),
            ("YP = AN; ZP = BP", "AN at column 6 is an N input"),
            ("YN = AP; ZP = BP", "YN at column 1 is not a P output"),
            ("WP = AP; ZP = BP", "WP at column 1 is not a P output"),
            ("YP = AP", "output ZP has no function"),
            ("YP = AP; YP = BP; ZP = BP", "YP is given two functions"),
            ("YP = AP;; ZP = BP", "expected an output name"),
            ("", "empty"),
            ("YP = ", "ends where an input was expected"),
        ] {
            let error = parse_function(text, &inputs, &outputs).unwrap_err();
            assert!(error.contains(why), "{text}: {error}");
        }
    }

    #[test]
    fn unpaired_ports_are_refused() {
        assert!(pairs(&names(&["IREF"]), "input").unwrap_err().contains("input IREF"));
        assert!(pairs(&names(&["AP", "BN"]), "input").unwrap_err().contains("input AP"));
        assert!(pairs(&names(&["AN"]), "input").unwrap_err().contains("input AN"));
    }

    #[test]
    fn single_outputs_are_cmos_and_stray_p_or_n_outputs_refused() {
        let found = output_ports(&names(&["Y", "CP", "CN"])).unwrap();
        assert_eq!(found, [Pair { p: "Y".into(), n: String::new() }, Pair { p: "CP".into(), n: "CN".into() }]);
        assert!(found[0].single() && !found[1].single());
        assert!(output_ports(&names(&["YP"])).unwrap_err().contains("output YP"));
        assert!(output_ports(&names(&["Y", "ZN"])).unwrap_err().contains("output ZN"));
        let functions = parse_function("Y = AP", &pairs(&names(&["AP", "AN"]), "input").unwrap(), &found[..1]).unwrap();
        assert_eq!(functions, [Expr::Input(0)]);
    }

    #[test]
    fn cmos_threshold_decides_just_past_each_way() {
        let y = Pair { p: "Y".into(), n: String::new() };
        // at 1.2 V a 1 is at least 1.08 V and a 0 at most 0.12 V: 480 mV either side of 0.6 V
        let t = threshold_mv(&y, 1.2);
        assert!((t - 480.0).abs() < 1e-9, "{t}");
        assert_eq!(decide(t + 1.0, true, t), Verdict::Right);
        assert_eq!(decide(t - 1.0, true, t), Verdict::Undecided);
        assert_eq!(decide(-t - 1.0, false, t), Verdict::Right);
        assert_eq!(decide(-t + 1.0, false, t), Verdict::Undecided);
        assert_eq!(threshold_mv(&Pair { p: "YP".into(), n: "YN".into() }, 1.2), THRESHOLD_MV);
    }

    #[test]
    fn codes_count_up_from_the_first_pair() {
        assert_eq!(codes(1), [[false], [true]]);
        assert_eq!(codes(2), [[false, false], [false, true], [true, false], [true, true]]);
        assert_eq!(codes(3).len(), 8);
    }

    #[test]
    fn threshold_decides_just_past_each_way() {
        let t = THRESHOLD_MV;
        assert_eq!(decide(t + 1.0, true, t), Verdict::Right);
        assert_eq!(decide(t - 1.0, true, t), Verdict::Undecided);
        assert_eq!(decide(-t - 1.0, false, t), Verdict::Right);
        assert_eq!(decide(-t + 1.0, false, t), Verdict::Undecided);
        assert_eq!(decide(t, true, t), Verdict::Right);
    }

    #[test]
    fn wrong_sense_is_wrong() {
        assert_eq!(decide(296.9, false, THRESHOLD_MV), Verdict::Wrong);
        assert_eq!(decide(-296.9, true, THRESHOLD_MV), Verdict::Wrong);
        assert!(margin(-296.9, true) < 0.0);
        assert_eq!(margin(-296.9, false), 296.9);
    }

    #[test]
    fn least_margin_in_either_order() {
        assert_eq!(least(&[150.0, 300.0]), Some(0));
        assert_eq!(least(&[300.0, 150.0]), Some(1));
        assert_eq!(least(&[300.0, -20.0, 150.0]), Some(1));
        assert_eq!(least(&[150.0, 150.0]), Some(0));
        assert_eq!(least(&[]), None);
    }

    #[test]
    fn codes_levels_and_figures_are_named() {
        let (inputs, outputs) = cout_pairs();
        let functions = parse_function("CP = X0P & X1P | X0P & X2P | X1P & X2P", &inputs, &outputs).unwrap();
        let plan = Plan { codes: codes(inputs.len()), inputs, outputs, functions };
        let text = code_text(&plan, &plan.codes[3]);
        assert_eq!(text, "X0P=0 X1P=1 X2P=1");
        assert_eq!(level(&spice::TT, false), "0.9000");
        assert_eq!(figure(7, &plan.outputs[0]), "c7_cp");
    }
}
