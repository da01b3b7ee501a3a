use crate::cdl;
use crate::error::{cell_error, io_error, Result};
use crate::geom::{Nm, Rect};
use crate::rules::Rules;
use std::collections::BTreeMap;
use std::path::Path;

/// Models that the kit's LVS deck reads as MOS, which it takes from M lines only.
const MOS_MODELS: [&str; 4] = ["sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"];

const MOS_PARAMETERS: [&str; 4] = ["w", "l", "ng", "m"];

/// One drawn rppd segment as the kit's LVS deck measures it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Segment {
    pub bends: i64,
    pub poly_space: Nm,
}

/// A subcircuit in the kit's form and the cells it calls.
#[derive(Clone, Debug)]
pub struct Form {
    pub name: String,
    pub text: String,
    pub calls: Vec<String>,
}

/// Measures a PolyRes marker against the poly around it as the deck does. A side is a port
/// where the poly runs on past it, every four corners of the marker off the ports make a bend,
/// and the poly space is measured only between bends.
pub fn measure(marker: &Rect, poly: &[Rect]) -> std::result::Result<Segment, String> {
    let covered = |x: Nm, y: Nm| poly.iter().any(|p| p.x0 < x && x < p.x1 && p.y0 < y && y < p.y1);
    let (cx, cy) = (marker.centre_x(), marker.centre_y());
    let left = covered(marker.x0 - 1, cy);
    let right = covered(marker.x1 + 1, cy);
    let below = covered(cx, marker.y0 - 1);
    let above = covered(cx, marker.y1 + 1);
    if !(left && right || below && above) {
        return Err(format!("the rppd segment at ({}, {}) nm is not met by poly at both ends", marker.x0, marker.y0));
    }
    let corners = [left || below, right || below, left || above, right || above];
    let bends = corners.iter().filter(|on_port| !**on_port).count() as i64 / 4;
    Ok(Segment { bends, poly_space: 0 })
}

/// An axis-aligned rectangle written as a closed boundary of five points.
fn rectangle(points: &[gds21::GdsPoint]) -> Option<Rect> {
    let corners: Vec<(Nm, Nm)> = points.iter().map(|p| (p.x as Nm, p.y as Nm)).collect();
    let [a, b, c, d, e] = corners[..] else { return None };
    let sides = [(a, b), (b, c), (c, d), (d, a)];
    let aligned = sides.iter().all(|(p, q)| (p.0 == q.0) != (p.1 == q.1));
    let rect = Rect::new(a.0, a.1, c.0, c.1);
    (a == e && aligned && rect.area() > 0).then_some(rect)
}

/// Every PolyRes marker of the top cell `name` in a GDS file, measured against its GatPoly.
pub fn drawn_segments(gds: &Path, name: &str, rules: &Rules) -> Result<Vec<Segment>> {
    let library = gds21::GdsLibrary::load(gds).map_err(|e| io_error(gds, format!("{e:?}")))?;
    if (library.units.db_unit() - 1e-9).abs() > 1e-15 {
        return Err(io_error(gds, "the database unit is not 1 nm"));
    }
    let top = library.structs.iter().find(|s| s.name == name).ok_or_else(|| io_error(gds, format!("has no cell {name}")))?;
    let marker_layer = rules.layer("polyres_drw")?;
    let poly_layer = rules.layer("gatpoly_drw")?;
    let (mut markers, mut poly) = (Vec::new(), Vec::new());
    for element in &top.elems {
        let gds21::GdsElement::GdsBoundary(boundary) = element else { continue };
        let layer = (boundary.layer, boundary.datatype);
        if layer != marker_layer && layer != poly_layer {
            continue;
        }
        let rect = rectangle(&boundary.xy)
            .ok_or_else(|| io_error(gds, format!("{name}: a polygon on {}/{} that is no rectangle", layer.0, layer.1)))?;
        if layer == marker_layer {
            markers.push(rect);
        } else {
            poly.push(rect);
        }
    }
    markers.iter().map(|m| measure(m, &poly).map_err(|e| io_error(gds, format!("{name}: {e}")))).collect()
}

/// A length as the kit's schematics write it, 550.00n under a micrometre and 1.12u from there on.
fn length(metres: f64) -> std::result::Result<String, String> {
    let nm = metres * 1e9;
    if nm <= 0.0 || (nm - nm.round()).abs() > 1e-6 {
        return Err("is not a whole number of nanometres".to_string());
    }
    let nm = nm.round() as i64;
    Ok(if nm < 1000 {
        format!("{nm}.00n")
    } else if nm % 10 == 0 {
        format!("{}.{:02}u", nm / 1000, nm % 1000 / 10)
    } else {
        format!("{}.{:03}u", nm / 1000, nm % 1000)
    })
}

/// `XT1 TAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1` as `MT1 TAIL VBN VSS VSS sg13_lv_nmos m=1 w=2.00u l=2.00u ng=1`.
fn mos(words: &[&str]) -> std::result::Result<String, String> {
    let first_parameter = words.iter().position(|w| w.contains('=')).unwrap_or(words.len());
    let [name, drain, gate, source, body, model] = words[..first_parameter] else {
        return Err("a MOS needs four nets".to_string());
    };
    let mut values: BTreeMap<String, f64> = BTreeMap::new();
    for word in &words[first_parameter..] {
        let (key, value) = word.split_once('=').ok_or(format!("cannot read {word}"))?;
        let key = key.to_lowercase();
        if !MOS_PARAMETERS.contains(&key.as_str()) {
            return Err(format!("parameter {key} has no place in the kit's MOS line"));
        }
        let number = cdl::number(value).ok_or(format!("parameter {key} has no numeric value"))?;
        if values.insert(key.clone(), number).is_some() {
            return Err(format!("parameter {key} is given twice"));
        }
    }
    let size = |key: &str| {
        let value = values.get(key).ok_or(format!("has no {key}"))?;
        length(*value).map_err(|e| format!("{key}={value:e} {e}"))
    };
    let count = |key: &str| match values.get(key) {
        None => Ok(1),
        Some(v) if *v >= 1.0 && v.fract() == 0.0 => Ok(*v as i64),
        Some(v) => Err(format!("{key}={v} is not a whole count")),
    };
    let (w, l, m, ng) = (size("w")?, size("l")?, count("m")?, count("ng")?);
    Ok(format!("M{} {drain} {gate} {source} {body} {model} m={m} w={w} l={l} ng={ng}", &name[1..]))
}

/// An rppd line with the ps and b of its drawn segment; every other word stays as written.
fn rppd(words: &[&str], segment: &Segment) -> std::result::Result<String, String> {
    let ps = if segment.poly_space == 0 { "0".to_string() } else { length(segment.poly_space as f64 * 1e-9)? };
    let (mut out, mut has_ps, mut has_b) = (Vec::new(), false, false);
    for word in words {
        match word.split_once('=').map(|(key, _)| key.to_lowercase()).as_deref() {
            Some("ps") => {
                out.push(format!("ps={ps}"));
                has_ps = true;
            }
            Some("b") => {
                out.push(format!("b={}", segment.bends));
                has_b = true;
            }
            _ => out.push(word.to_string()),
        }
    }
    if !has_ps {
        out.push(format!("ps={ps}"));
    }
    if !has_b {
        out.push(format!("b={}", segment.bends));
    }
    Ok(out.join(" "))
}

/// Every subcircuit of a hand-written schematic in the kit's CDL form: MOS as M lines, each rppd
/// with the ps and b that its segment is drawn with, and calls of the library's cells unchanged.
pub fn convert(text: &str, file: &Path, segments: &[Segment], cells: &[String]) -> Result<Vec<Form>> {
    cdl::parse(text, file)?;
    if segments.windows(2).any(|pair| pair[0] != pair[1]) {
        return Err(io_error(file, "the drawn rppd segments differ, so its resistor lines cannot be matched to them"));
    }
    let mut forms = Vec::new();
    let mut open: Option<Form> = None;
    let mut resistors = 0;
    for (number, line) in cdl::joined_lines(text, file)? {
        let fail = |what: String| io_error(file, format!("line {number}: {what}"));
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let keyword = first.to_lowercase();
        if keyword == ".subckt" {
            open = Some(Form { name: words[1].to_string(), text: format!("{}\n", words.join(" ")), calls: Vec::new() });
            continue;
        }
        // cdl::parse has refused whatever else stands outside a subcircuit
        let Some(form) = open.as_mut() else { continue };
        if keyword == "*.pininfo" {
            form.text += &format!("{}\n", words.join(" "));
            continue;
        }
        if first.starts_with('*') {
            continue;
        }
        if keyword == ".ends" {
            form.text += ".ENDS\n";
            forms.extend(open.take());
            continue;
        }
        let element = match keyword.chars().next() {
            Some('x') => {
                let first_parameter = words.iter().position(|w| w.contains('=')).unwrap_or(words.len());
                let model = words[first_parameter - 1];
                if MOS_MODELS.contains(&model.to_lowercase().as_str()) {
                    mos(&words).map_err(|e| fail(format!("{first}: {e}")))?
                } else if cells.iter().any(|c| c == model) {
                    if !form.calls.iter().any(|c| c == model) {
                        form.calls.push(model.to_string());
                    }
                    words.join(" ")
                } else {
                    return Err(fail(format!("{first} calls {model}, which is neither a kit MOS nor a cell of the library")));
                }
            }
            Some('r') => {
                let segment = segments.get(resistors);
                resistors += 1;
                let segment = segment.ok_or_else(|| fail(format!("{first} has no drawn rppd segment left")))?;
                rppd(&words, segment).map_err(|e| fail(format!("{first}: {e}")))?
            }
            _ => return Err(fail(format!("cannot read {line}"))),
        };
        form.text += &format!("{element}\n");
    }
    if resistors != segments.len() {
        return Err(io_error(file, format!("{resistors} rppd lines against {} drawn segments", segments.len())));
    }
    Ok(forms)
}

/// The forms of a file after those of the cells they call, each subcircuit once.
fn with_callees(forms: &[Form], done: &BTreeMap<String, Vec<Form>>, into: &mut Vec<Form>) -> Result<()> {
    for form in forms {
        for call in &form.calls {
            if into.iter().chain(forms).any(|f| &f.name == call) {
                continue;
            }
            let callee = done.get(call).ok_or_else(|| cell_error(&form.name, format!("calls {call}, which was not converted before it")))?;
            with_callees(callee, done, into)?;
        }
    }
    for form in forms {
        if !into.iter().any(|f| f.name == form.name) {
            into.push(form.clone());
        }
    }
    Ok(())
}

/// Writes OUT/cdl/NAME.kit.cdl for each cell from cells/NAME.cdl and OUT/gds/NAME.gds.
pub fn run(cells: &Path, out: &Path, names: &[String], rules: &Rules) -> Result<()> {
    let all = crate::descriptions(cells)?;
    let known: Vec<String> = all.keys().cloned().collect();
    let mut done: BTreeMap<String, Vec<Form>> = BTreeMap::new();
    for name in crate::order(&all, names)? {
        let file = cells.join(format!("{name}.cdl"));
        cdl::read(&file, &name, &all[&name].ports)?;
        let text = std::fs::read_to_string(&file).map_err(|e| io_error(&file, e))?;
        let segments = drawn_segments(&out.join("gds").join(format!("{name}.gds")), &name, rules)?;
        let forms = convert(&text, &file, &segments, &known)?;

        let mut all_forms = Vec::new();
        with_callees(&forms, &done, &mut all_forms)?;
        let mut body = format!("* {name} in the kit's CDL form, generated by odlay kit-cdl from {name}.cdl and the rppd segments drawn in {name}.gds\n");
        for form in &all_forms {
            body += "\n";
            body += &form.text;
        }
        crate::write_file(&out.join("cdl").join(format!("{name}.kit.cdl")), body.as_bytes())?;

        let own: String = forms.iter().map(|f| f.text.as_str()).collect();
        let count = |prefix: char| own.lines().filter(|l| l.starts_with(prefix)).count();
        println!("{name}: {} MOS, {} rppd, {} calls", count('M'), count('R'), count('X'));
        done.insert(name, forms);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const STRAIGHT: Segment = Segment { bends: 0, poly_space: 0 };

    fn words(line: &str) -> Vec<&str> {
        line.split_whitespace().collect()
    }

    fn cells() -> Vec<String> {
        vec!["DLY1".to_string(), "FILL".to_string()]
    }

    #[test]
    fn mos_becomes_an_m_line() {
        assert_eq!(
            mos(&words("XT1 TAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1")).unwrap(),
            "MT1 TAIL VBN VSS VSS sg13_lv_nmos m=1 w=2.00u l=2.00u ng=1"
        );
        assert_eq!(
            mos(&words("XSP1 YN AP TAIL VSS sg13_lv_nmos w=0.8u l=0.13u")).unwrap(),
            "MSP1 YN AP TAIL VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1"
        );
        assert_eq!(
            mos(&words("XP1 Y A VDD VDD sg13_lv_pmos w=1.125u l=130n m=2 ng=1")).unwrap(),
            "MP1 Y A VDD VDD sg13_lv_pmos m=2 w=1.125u l=130.00n ng=1"
        );
    }

    #[test]
    fn rppd_takes_the_drawn_ps_and_b() {
        let line = "RLN1 VDD LN1 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0";
        assert_eq!(rppd(&words(line), &STRAIGHT).unwrap(), "RLN1 VDD LN1 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=0 trise=0.0 b=0");
        let bent = Segment { bends: 1, poly_space: 180 };
        assert_eq!(rppd(&words("RF1 A B $SUB=VDD $[rppd] l=2u w=0.5u"), &bent).unwrap(), "RF1 A B $SUB=VDD $[rppd] l=2u w=0.5u ps=180.00n b=1");
    }

    #[test]
    fn straight_segment_has_no_bend() {
        let marker = Rect::new(1000, 0, 3000, 500);
        let poly = [Rect::new(0, 0, 5000, 500)];
        assert_eq!(measure(&marker, &poly).unwrap(), STRAIGHT);
        let one_end = [Rect::new(0, 0, 3000, 500)];
        assert!(measure(&marker, &one_end).unwrap_err().contains("both ends"));
    }

    #[test]
    fn subcircuit_in_the_kit_form() {
        let text = "* header\n.SUBCKT PAIR A B VDD VSS\n*.PININFO A:I B:O VDD:B VSS:B\n* a note\n\
            XM1 B A VSS VSS\n+ sg13_lv_nmos w=2u l=0.13u ng=1\nRL1 VDD B 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0\n\
            XF1 VDD VSS FILL\n.ENDS\n";
        let forms = convert(text, Path::new("PAIR.cdl"), &[STRAIGHT], &cells()).unwrap();
        assert_eq!(forms.len(), 1);
        assert_eq!(
            forms[0].text,
            ".SUBCKT PAIR A B VDD VSS\n*.PININFO A:I B:O VDD:B VSS:B\nMM1 B A VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=1\n\
             RL1 VDD B 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=0 trise=0.0 b=0\nXF1 VDD VSS FILL\n.ENDS\n"
        );
        assert_eq!(forms[0].calls, ["FILL"]);
    }

    #[test]
    fn garbled_lines_are_refused() {
        let file = Path::new("X.cdl");
        for (line, drawn, why) in [
            ("XM1 B A VSS sg13_lv_nmos w=1u l=1u", 0, "four nets"),
            ("XM1 B A VSS VSS sg13_lv_nmos w=1u l=1u nf=2", 0, "parameter nf"),
            ("XM1 B A VSS VSS sg13_lv_nmos w=1u", 0, "has no l"),
            ("XM1 B A VSS VSS sg13_lv_nmos w=1.0004u l=1u", 0, "whole number of nanometres"),
            ("XM1 B A VSS VSS sg13_lv_nmos w=1u l=1u ng=1.5", 0, "whole count"),
            ("XM1 B A VSS VSS sg13_lv_nmos w=1u l=1u l=2u", 0, "given twice"),
            ("XU1 A B VDD VSS OTHER", 0, "neither a kit MOS nor a cell"),
            ("RL1 VDD B $SUB=VDD $[rppd] l=2u w=0.5u\nRL2 B A $SUB=VDD $[rppd] l=2u w=0.5u", 1, "no drawn rppd segment left"),
            ("MN1 B A VSS VSS sg13_lv_nmos w=1u l=1u", 0, "cannot read MN1"),
        ] {
            let text = format!(".SUBCKT X A B VDD VSS\n{line}\n.ENDS\n");
            let error = convert(&text, file, &vec![STRAIGHT; drawn], &cells()).unwrap_err().to_string();
            assert!(error.contains(why), "{line}: {error}");
        }
    }

    #[test]
    fn resistor_count_and_unlike_segments_are_refused() {
        let file = Path::new("X.cdl");
        let text = ".SUBCKT X A B\nRL1 A B $SUB=VDD $[rppd] l=2u w=0.5u\n.ENDS\n";
        let error = convert(text, file, &[STRAIGHT, STRAIGHT], &cells()).unwrap_err().to_string();
        assert!(error.contains("1 rppd lines against 2 drawn segments"), "{error}");
        let unlike = [STRAIGHT, Segment { bends: 1, poly_space: 180 }];
        let error = convert(text, file, &unlike, &cells()).unwrap_err().to_string();
        assert!(error.contains("segments differ"), "{error}");
    }

    #[test]
    fn rectangles_only() {
        let points = |xy: &[(i32, i32)]| xy.iter().map(|&(x, y)| gds21::GdsPoint::new(x, y)).collect::<Vec<_>>();
        assert_eq!(rectangle(&points(&[(0, 0), (10, 0), (10, 5), (0, 5), (0, 0)])), Some(Rect::new(0, 0, 10, 5)));
        assert_eq!(rectangle(&points(&[(0, 0), (10, 0), (10, 5), (5, 8), (0, 0)])), None);
        assert_eq!(rectangle(&points(&[(0, 0), (10, 0), (10, 5), (5, 5), (5, 8), (0, 8), (0, 0)])), None);
    }
}
