use crate::error::{io_error, Result};
use std::path::Path;

/// The kit's poly resistor subcircuit, pins plus, minus and body, as in resistors_mod.lib.
pub const RPPD: &str = "rppd";

/// Instance parameters of the rppd subcircuit that a CDL resistor line may carry.
const RPPD_PARAMETERS: [&str; 6] = ["l", "w", "m", "b", "ps", "trise"];

/// One subcircuit of a CDL file, its body already in ngspice's form.
#[derive(Debug, Clone)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub lines: Vec<String>,
    /// subcircuit names of the X lines, in order, once each
    pub instances: Vec<String>,
}

impl Subckt {
    pub fn spice(&self) -> String {
        let mut text = format!(".subckt {} {}\n", self.name, self.ports.join(" "));
        for line in &self.lines {
            text += line;
            text += "\n";
        }
        text + &format!(".ends {}\n", self.name)
    }
}

/// A SPICE number such as 1.9K, 500n or 0.0.
pub fn number(text: &str) -> Option<f64> {
    let lower = text.to_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    let (mantissa, suffix) = lower.split_at(split);
    let scale = match suffix {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    };
    mantissa.parse::<f64>().ok().filter(|v| v.is_finite()).map(|v| v * scale)
}

/// An LVS resistor line, `RLN1 VDD LN1 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ...`, as an
/// instance of the kit's rppd subcircuit with the substrate net as its body pin. The nominal
/// value is dropped, because the model computes it from the size.
pub fn resistor(words: &[&str]) -> std::result::Result<String, String> {
    let [name, plus, minus, rest @ ..] = words else {
        return Err("a resistor needs a name and two nets".to_string());
    };
    let rest = match rest.first() {
        Some(value) if number(value).is_some() => &rest[1..],
        _ => rest,
    };
    let mut body = None;
    let mut model = None;
    let mut parameters = Vec::new();
    for word in rest {
        if let Some(net) = word.strip_prefix("$SUB=") {
            if body.replace(net).is_some() || net.is_empty() {
                return Err("needs exactly one $SUB net".to_string());
            }
        } else if let Some(inner) = word.strip_prefix("$[").and_then(|w| w.strip_suffix(']')) {
            if model.replace(inner).is_some() {
                return Err("names two models".to_string());
            }
        } else if let Some((key, value)) = word.split_once('=') {
            let key = key.to_lowercase();
            if !RPPD_PARAMETERS.contains(&key.as_str()) {
                return Err(format!("parameter {key} is not one of the rppd model's"));
            }
            if number(value).is_none() {
                return Err(format!("parameter {key} has no numeric value"));
            }
            if parameters.iter().any(|(k, _): &(String, &str)| *k == key) {
                return Err(format!("parameter {key} is given twice"));
            }
            parameters.push((key, value));
        } else {
            return Err(format!("cannot read {word}"));
        }
    }
    match model {
        Some(RPPD) => {}
        Some(other) => return Err(format!("model {other} is not {RPPD}")),
        None => return Err(format!("names no model; only $[{RPPD}] is read")),
    }
    let body = body.ok_or("has no $SUB net")?;
    for key in ["l", "w"] {
        if !parameters.iter().any(|(k, _)| k == key) {
            return Err(format!("has no {key}"));
        }
    }
    let sizes: Vec<String> = parameters.iter().map(|(k, v)| format!("{k}={v}")).collect();
    Ok(format!("X{name} {plus} {minus} {body} {RPPD} {}", sizes.join(" ")))
}

/// An X line: nets, then the subcircuit name, then parameters.
fn instance(words: &[&str]) -> std::result::Result<String, String> {
    if let Some(word) = words.iter().find(|w| w.contains('$')) {
        return Err(format!("cannot read {word}"));
    }
    let first_parameter = words.iter().position(|w| w.contains('=')).unwrap_or(words.len());
    if words[first_parameter..].iter().any(|w| !w.contains('=') || w.starts_with('=') || w.ends_with('=')) {
        return Err("parameters must be written key=value".to_string());
    }
    if first_parameter < 3 {
        return Err("an instance needs a net and a subcircuit name".to_string());
    }
    Ok(words[first_parameter - 1].to_string())
}

/// The lines of a CDL text with their line numbers, each continuation joined to the line it continues.
pub fn joined_lines(text: &str, file: &Path) -> Result<Vec<(usize, String)>> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if let Some(more) = line.strip_prefix('+') {
            match lines.last_mut() {
                Some((_, previous)) if !previous.starts_with('*') => *previous += &format!(" {}", more.trim()),
                _ => return Err(io_error(file, format!("line {}: a continuation with nothing to continue", index + 1))),
            }
        } else {
            lines.push((index + 1, line.to_string()));
        }
    }
    Ok(lines)
}

/// Every subcircuit of a CDL text. Lines outside the forms ODLAY writes are refused.
pub fn parse(text: &str, file: &Path) -> Result<Vec<Subckt>> {
    let lines = joined_lines(text, file)?;
    let mut found: Vec<Subckt> = Vec::new();
    let mut open: Option<Subckt> = None;
    for (number, line) in lines {
        let fail = |what: String| io_error(file, format!("line {number}: {what}"));
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        if first.starts_with('*') {
            continue;
        }
        let keyword = first.to_lowercase();
        if keyword == ".subckt" {
            if open.is_some() {
                return Err(fail("a .SUBCKT inside another".to_string()));
            }
            let [_, name, ports @ ..] = &words[..] else {
                return Err(fail(".SUBCKT needs a name".to_string()));
            };
            if let Some(port) = ports.iter().find(|p| p.contains('=') || p.contains('$')) {
                return Err(fail(format!("cannot read port {port}")));
            }
            if found.iter().any(|s| s.name == *name) {
                return Err(fail(format!(".SUBCKT {name} is given twice")));
            }
            let ports: Vec<String> = ports.iter().map(|p| p.to_string()).collect();
            open = Some(Subckt { name: name.to_string(), ports, lines: Vec::new(), instances: Vec::new() });
            continue;
        }
        let Some(subckt) = open.as_mut() else {
            return Err(fail(format!("{first} outside a .SUBCKT")));
        };
        if keyword == ".ends" {
            if let Some(name) = words.get(1).filter(|n| **n != subckt.name) {
                return Err(fail(format!(".ENDS {name} closes {}", subckt.name)));
            }
            found.extend(open.take());
            continue;
        }
        let element = match keyword.chars().next() {
            Some('x') => {
                let cell = instance(&words).map_err(|e| fail(format!("{first}: {e}")))?;
                if !subckt.instances.contains(&cell) {
                    subckt.instances.push(cell);
                }
                words.join(" ")
            }
            Some('r') => resistor(&words).map_err(|e| fail(format!("{first}: {e}")))?,
            _ => return Err(fail(format!("cannot read {line}"))),
        };
        let element_name = element.split_whitespace().next().unwrap_or("").to_lowercase();
        if subckt.lines.iter().any(|l| l.split_whitespace().next().map(str::to_lowercase) == Some(element_name.clone())) {
            return Err(fail(format!("{first}: instance name {element_name} is used twice")));
        }
        subckt.lines.push(element);
    }
    if let Some(subckt) = open {
        return Err(io_error(file, format!("{} has no .ENDS", subckt.name)));
    }
    Ok(found)
}

/// The subcircuit NAME of a CDL file, whose ports must be exactly `ports`.
pub fn read(file: &Path, name: &str, ports: &[String]) -> Result<Vec<Subckt>> {
    let text = std::fs::read_to_string(file).map_err(|e| io_error(file, e))?;
    let found = parse(&text, file)?;
    let subckt = found
        .iter()
        .find(|s| s.name == name)
        .ok_or_else(|| io_error(file, format!("has no .SUBCKT {name}")))?;
    if subckt.ports != ports {
        return Err(io_error(
            file,
            format!(".SUBCKT {name} has ports {}, the description {}", subckt.ports.join(" "), ports.join(" ")),
        ));
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOAD: &str = "RLN1 VDD LN1 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0";

    fn words(line: &str) -> Vec<&str> {
        line.split_whitespace().collect()
    }

    #[test]
    fn numbers_take_spice_suffixes() {
        let close = |text: &str, value: f64| (number(text).unwrap() - value).abs() <= 1e-12 * value.abs();
        assert!(close("1.9K", 1900.0));
        assert!(close("500n", 500e-9));
        assert!(close("2MEG", 2e6));
        assert!(close("3.43u", 3.43e-6));
        assert!(close("1e-6", 1e-6));
        assert!(close("0.0", 0.0));
        assert_eq!(number("3x"), None);
        assert_eq!(number("u"), None);
    }

    #[test]
    fn load_becomes_an_rppd_instance() {
        assert_eq!(resistor(&words(LOAD)).unwrap(), "XRLN1 VDD LN1 VDD rppd m=1 l=3.43u w=500n ps=180n trise=0.0 b=0");
        assert_eq!(resistor(&words("RF1 A B $SUB=VSS $[rppd] l=2u w=0.5u")).unwrap(), "XRF1 A B VSS rppd l=2u w=0.5u");
    }

    #[test]
    fn other_resistor_forms_are_refused() {
        for (line, why) in [
            ("RLN1 VDD LN1 1.9K $SUB=VDD $[res_rppd] l=3.43u w=500n", "not rppd"),
            ("RLN1 VDD LN1 1.9K $[rppd] l=3.43u w=500n", "$SUB"),
            ("RLN1 VDD LN1 1.9K $SUB=VDD l=3.43u w=500n", "no model"),
            ("RLN1 VDD LN1 1.9K $SUB=VDD $[rppd] w=500n", "has no l"),
            ("RLN1 VDD LN1 1.9K $SUB=VDD $[rppd] l=3.43u w=500n tc1=1m", "tc1"),
            ("RLN1 VDD LN1 1.9K $SUB=VDD $[rppd] l=3.43q w=500n", "numeric"),
            ("RLN1 VDD", "two nets"),
        ] {
            let error = resistor(&words(line)).unwrap_err();
            assert!(error.contains(why), "{line}: {error}");
        }
    }

    #[test]
    fn unreadable_lines_are_refused() {
        let file = Path::new("X.cdl");
        for (text, why) in [
            (".SUBCKT X A B\nMN1 A B VSS VSS nmos w=1u l=1u\n.ENDS\n", "line 2: cannot read MN1"),
            (".SUBCKT X A B\nXM1 A B VSS VSS sg13_lv_nmos w=1u l\n.ENDS\n", "key=value"),
            (".SUBCKT X A B\nXM1 A\n.ENDS\n", "subcircuit name"),
            (".SUBCKT X A B\nXM1 A B $PINS\n.ENDS\n", "$PINS"),
            ("XM1 A B VSS VSS sg13_lv_nmos\n", "outside a .SUBCKT"),
            (".SUBCKT X A B\n.SUBCKT Y A\n.ENDS\n", "inside another"),
            (".SUBCKT X A B\nXM1 A B VSS VSS sg13_lv_nmos\n", "no .ENDS"),
            (".SUBCKT X A B\nXM1 A B VSS VSS sg13_lv_nmos\n.ENDS Y\n", ".ENDS Y"),
            (".SUBCKT X A B\nXM1 A B VSS VSS sg13_lv_nmos\nxm1 B A VSS VSS sg13_lv_nmos\n.ENDS\n", "used twice"),
            (".SUBCKT X A B\n.GLOBAL VDD\n.ENDS\n", "cannot read .GLOBAL"),
            (".SUBCKT X A B\n.ENDS\n.SUBCKT X A B\n.ENDS\n", "given twice"),
            ("+ A B\n", "nothing to continue"),
        ] {
            let error = parse(text, file).unwrap_err().to_string();
            assert!(error.contains(why), "{text}: {error}");
        }
    }

    #[test]
    fn missing_file_and_other_ports_are_refused() {
        let dir = std::env::temp_dir().join(format!("odlay-cdl-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let ports: Vec<String> = ["AP", "AN", "YP", "YN", "VBN", "VDD", "VSS"].map(String::from).to_vec();
        let missing = read(&dir.join("NONE.cdl"), "NONE", &ports).unwrap_err().to_string();
        assert!(missing.contains("NONE.cdl"), "{missing}");

        let file = dir.join("DLY1.cdl");
        std::fs::write(&file, ".SUBCKT DLY1 AP AN YP YN VDD VSS\n.ENDS\n").unwrap();
        let short = read(&file, "DLY1", &ports).unwrap_err().to_string();
        assert!(short.contains("has ports AP AN YP YN VDD VSS"), "{short}");
        std::fs::write(&file, ".SUBCKT DLY1 AN AP YP YN VBN VDD VSS\n.ENDS\n").unwrap();
        assert!(read(&file, "DLY1", &ports).is_err(), "ports in another order");
        std::fs::write(&file, ".SUBCKT DLY2 AP AN YP YN VBN VDD VSS\n.ENDS\n").unwrap();
        assert!(read(&file, "DLY1", &ports).unwrap_err().to_string().contains("no .SUBCKT DLY1"));
        std::fs::write(&file, ".SUBCKT DLY1 AP AN YP YN VBN VDD VSS\n.ENDS\n").unwrap();
        assert!(read(&file, "DLY1", &ports).is_ok());
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn continuation_lines_are_joined() {
        let text = ".SUBCKT X A B\n*.PININFO A:I B:O\nXM1 A B VSS VSS\n+ sg13_lv_nmos w=1u l=1u ng=1\nRF1 A B\n+ $SUB=VSS $[rppd] l=2u w=0.5u\n.ENDS\n";
        let found = parse(text, Path::new("X.cdl")).unwrap();
        assert_eq!(found[0].lines, ["XM1 A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1", "XRF1 A B VSS rppd l=2u w=0.5u"]);
        assert_eq!(found[0].instances, ["sg13_lv_nmos"]);
    }
}
