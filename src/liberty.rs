use crate::cell::Desc;
use crate::characterise::{Logic, REFERENCE};
use crate::sense::{Expr, Pair, BIAS, GROUND, SUPPLY};
use crate::spice::Corner;

/// Values over input slew (rows) and output load (columns).
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Table {
    pub values: [[f64; 5]; 5],
}

impl Table {
    pub fn least(&self) -> f64 {
        self.values.iter().flatten().cloned().fold(f64::INFINITY, f64::min)
    }

    pub fn greatest(&self) -> f64 {
        self.values.iter().flatten().cloned().fold(f64::NEG_INFINITY, f64::max)
    }
}

#[derive(Clone, Debug, Default)]
pub struct Arc {
    pub related: String,
    pub positive: bool,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    pub rise_power: Table,
    pub fall_power: Table,
}

#[derive(Clone, Debug, Default)]
pub struct InputPin {
    pub name: String,
    pub direction: String,
    /// pF
    pub capacitance: f64,
}

#[derive(Clone, Debug, Default)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    pub arcs: Vec<Arc>,
}

#[derive(Clone, Debug, Default)]
pub struct LibCell {
    pub name: String,
    /// um2
    pub area: f64,
    /// nW, the mean over the states
    pub leakage: f64,
    /// `when` condition and nW
    pub states: Vec<(String, f64)>,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
}

#[derive(Clone, Debug)]
pub struct Library {
    pub corner: Corner,
    /// ns
    pub slews: Vec<f64>,
    /// pF
    pub loads: Vec<f64>,
    pub cells: Vec<LibCell>,
}

/// A number with at most six significant digits, without trailing zeros or a sign on zero.
pub fn figure(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return if value.is_finite() { "0".to_string() } else { format!("{value}") };
    }
    let decimals = (5 - value.abs().log10().floor() as i32).max(0) as usize;
    let mut text = format!("{value:.decimals$}");
    if text.contains('.') {
        text = text.trim_end_matches('0').trim_end_matches('.').to_string();
    }
    if text.trim_start_matches('-').trim_matches(|c| c == '0' || c == '.').is_empty() {
        "0".to_string()
    } else {
        text
    }
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| figure(*v)).collect::<Vec<_>>().join(", ")
}

// functions

/// The function of an N leg: the dual of the P leg's function, over the N inputs.
pub fn dual(expr: &Expr) -> Expr {
    match expr {
        Expr::Input(i) => Expr::Input(*i),
        Expr::Not(a) => Expr::Not(Box::new(dual(a))),
        Expr::And(a, b) => Expr::Or(Box::new(dual(a)), Box::new(dual(b))),
        Expr::Or(a, b) => Expr::And(Box::new(dual(a)), Box::new(dual(b))),
        Expr::Xor(a, b) => Expr::Not(Box::new(Expr::Xor(Box::new(dual(a)), Box::new(dual(b))))),
    }
}

fn operator(expr: &Expr) -> Option<&'static str> {
    match expr {
        Expr::And(..) => Some("&"),
        Expr::Or(..) => Some("|"),
        Expr::Xor(..) => Some("^"),
        _ => None,
    }
}

/// An expression with the names of `names`, `not` for negation, and parentheses around every
/// operand whose operator differs from its parent's.
pub fn render(expr: &Expr, names: &[&str], not: &str) -> String {
    let operand = |inner: &Expr, parent: &str| match operator(inner) {
        Some(op) if op != parent => format!("({})", render(inner, names, not)),
        _ => render(inner, names, not),
    };
    match expr {
        Expr::Input(i) => names[*i].to_string(),
        Expr::Not(a) => match **a {
            Expr::Input(_) | Expr::Not(_) => format!("{not}{}", render(a, names, not)),
            _ => format!("{not}({})", render(a, names, not)),
        },
        Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
            let op = operator(expr).unwrap_or("&");
            format!("{} {op} {}", operand(a, op), operand(b, op))
        }
    }
}

/// The Liberty function of an output leg.
pub fn function(expr: &Expr, inputs: &[Pair], n: bool) -> String {
    if n {
        let names: Vec<&str> = inputs.iter().map(|p| p.n.as_str()).collect();
        render(&dual(expr), &names, "!")
    } else {
        let names: Vec<&str> = inputs.iter().map(|p| p.p.as_str()).collect();
        render(expr, &names, "!")
    }
}

// Liberty

fn table(text: &mut String, kind: &str, template: &str, library: &Library, table: &Table) {
    let indent = "        ";
    *text += &format!("{indent}{kind} ({template}) {{\n");
    *text += &format!("{indent}  index_1 (\"{}\");\n{indent}  index_2 (\"{}\");\n", list(&library.slews), list(&library.loads));
    *text += &format!("{indent}  values ( \\\n");
    let rows: Vec<String> = table.values.iter().map(|row| format!("{indent}    \"{}\"", list(row))).collect();
    *text += &rows.join(", \\\n");
    *text += &format!(" \\\n{indent}  );\n{indent}}}\n");
}

/// A table template over input slew and load. Delay tables name the slew input_net_transition and
/// energy tables input_transition_time, as the kit's Liberty does: OpenSTA 3.1.0 aborts report_power
/// on an energy table whose first axis is input_net_transition.
fn template(text: &mut String, group: &str, name: &str, library: &Library) {
    let slew = if group == "power_lut_template" { "input_transition_time" } else { "input_net_transition" };
    *text += &format!("  {group} ({name}) {{\n    variable_1 : {slew};\n    variable_2 : total_output_net_capacitance;\n");
    *text += &format!("    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}\n", list(&library.slews), list(&library.loads));
}

/// The Liberty text of one corner.
pub fn write(library: &Library) -> String {
    let corner = &library.corner;
    let label = corner.label();
    let vdd = figure(corner.vdd);
    let temp = figure(corner.temp);
    let mut text = format!(
        "/* Generated by odlay characterise from the netlists of signoff extract, at {} ({vdd} V, {temp} C). */\n",
        corner.name
    );
    text += &format!("library (odlay_{label}) {{\n");
    text += "  delay_model : table_lookup;\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1uA\";\n";
    text += "  capacitive_load_unit (1, pf);\n  leakage_power_unit : \"1nW\";\n  pulling_resistance_unit : \"1kohm\";\n";
    text += &format!("  nom_process : 1;\n  nom_voltage : {vdd};\n  nom_temperature : {temp};\n");
    text += &format!("  operating_conditions ({label}) {{\n    process : 1;\n    voltage : {vdd};\n    temperature : {temp};\n  }}\n");
    text += &format!("  default_operating_conditions : {label};\n  voltage_map ({SUPPLY}, {vdd});\n  voltage_map ({GROUND}, 0);\n");
    for (item, value) in [("input_threshold_pct", 50), ("output_threshold_pct", 50), ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80)] {
        text += &format!("  {item}_rise : {value};\n  {item}_fall : {value};\n");
    }
    text += "  slew_derate_from_library : 1;\n";
    template(&mut text, "lu_table_template", "delay_5x5", library);
    template(&mut text, "power_lut_template", "energy_5x5", library);

    let max_load = library.loads.iter().cloned().fold(0.0, f64::max);
    let max_slew = library.slews.iter().cloned().fold(0.0, f64::max);
    for cell in &library.cells {
        text += &format!("  cell ({}) {{\n    area : {};\n", cell.name, figure(cell.area));
        text += &format!("    cell_leakage_power : {};\n", figure(cell.leakage));
        for (when, value) in &cell.states {
            text += &format!("    leakage_power () {{\n      when : \"{when}\";\n      value : {};\n    }}\n", figure(*value));
        }
        for (pin, kind) in [(SUPPLY, "primary_power"), (GROUND, "primary_ground")] {
            text += &format!("    pg_pin ({pin}) {{\n      voltage_name : {pin};\n      pg_type : {kind};\n    }}\n");
        }
        let related = format!("      related_power_pin : {SUPPLY};\n      related_ground_pin : {GROUND};\n");
        for pin in &cell.inputs {
            text += &format!("    pin ({}) {{\n      direction : {};\n{related}", pin.name, pin.direction);
            text += &format!("      capacitance : {};\n", figure(pin.capacitance));
            if !cell.outputs.is_empty() && pin.name != BIAS {
                text += &format!("      max_transition : {};\n", figure(max_slew));
            }
            text += "    }\n";
        }
        for pin in &cell.outputs {
            text += &format!("    pin ({}) {{\n      direction : output;\n{related}", pin.name);
            text += &format!("      function : \"{}\";\n      max_capacitance : {};\n", pin.function, figure(max_load));
            for arc in &pin.arcs {
                let sense = if arc.positive { "positive_unate" } else { "negative_unate" };
                text += &format!("      timing () {{\n        related_pin : \"{}\";\n        timing_sense : {sense};\n        timing_type : combinational;\n", arc.related);
                table(&mut text, "cell_rise", "delay_5x5", library, &arc.cell_rise);
                table(&mut text, "rise_transition", "delay_5x5", library, &arc.rise_transition);
                table(&mut text, "cell_fall", "delay_5x5", library, &arc.cell_fall);
                table(&mut text, "fall_transition", "delay_5x5", library, &arc.fall_transition);
                text += "      }\n";
                text += &format!("      internal_power () {{\n        related_pin : \"{}\";\n", arc.related);
                table(&mut text, "rise_power", "energy_5x5", library, &arc.rise_power);
                table(&mut text, "fall_power", "energy_5x5", library, &arc.fall_power);
                text += "      }\n";
            }
            text += "    }\n";
        }
        text += "  }\n";
    }
    text += "}\n";
    text
}

// Verilog

/// How far a specify delay may lie outside its table's range, as signoff's liberty check allows.
pub const SPECIFY_BELOW: f64 = 0.95;
pub const SPECIFY_ABOVE: f64 = 1.05;

/// A delay for the specify block that lies within the range of its table at every corner, as
/// widened by SPECIFY_BELOW and SPECIFY_ABOVE: the first corner's value at the reference point,
/// moved into the ranges if it falls outside one.
pub fn specify_delay(tables: &[&Table]) -> std::result::Result<f64, String> {
    let first = tables.first().ok_or("no table")?;
    let low = tables.iter().map(|t| t.least() * SPECIFY_BELOW).fold(f64::NEG_INFINITY, f64::max);
    let high = tables.iter().map(|t| t.greatest() * SPECIFY_ABOVE).fold(f64::INFINITY, f64::min);
    if low > high {
        return Err(format!("the corners' ranges do not overlap ({} to {} ns)", figure(high), figure(low)));
    }
    // whole picoseconds, as the model prints them, rounded toward the inside of the range
    let (least, most) = ((low * 1e3 - 1e-6).ceil(), (high * 1e3 + 1e-6).floor());
    if least > most {
        return Err(format!("no whole picosecond lies between {} and {} ns", figure(low), figure(high)));
    }
    Ok((first.values[REFERENCE.0][REFERENCE.1] * 1e3).round().clamp(least, most) / 1e3)
}

fn arc_tables<'a>(libraries: &'a [Library], cell: &str, pin: &str, related: &str) -> std::result::Result<Vec<&'a Arc>, String> {
    libraries
        .iter()
        .map(|library| {
            library
                .cells
                .iter()
                .find(|c| c.name == cell)
                .and_then(|c| c.outputs.iter().find(|o| o.name == pin))
                .and_then(|o| o.arcs.iter().find(|a| a.related == related))
                .ok_or_else(|| format!("the {} library has no arc {related} to {pin}", library.corner.name))
        })
        .collect()
}

/// The Verilog model of a logic cell: its function and a specify block from the Liberty tables.
pub fn verilog(desc: &Desc, logic: &Logic, libraries: &[Library]) -> std::result::Result<String, String> {
    let corners: Vec<&str> = libraries.iter().map(|l| l.corner.name).collect();
    let mut text = format!(
        "// Generated by odlay characterise from cells/{}.toml and the Liberty of {}; make lib-copy commits it.\n",
        desc.name,
        corners.join(" and ")
    );
    text += &format!("`timescale 1ns/10ps\n`celldefine\nmodule {} ({});\n\n", desc.name, desc.ports.join(", "));
    text += &format!("\toutput {};\n\tinput {};\n", desc.outputs.join(", "), desc.inputs.join(", "));
    let others: Vec<&String> = desc.ports.iter().filter(|p| !desc.inputs.contains(p) && !desc.outputs.contains(p)).collect();
    for port in &others {
        if port.as_str() == BIAS {
            text += &format!("\tinput {port};\n");
        }
    }
    let supplies: Vec<&str> = others.iter().filter(|p| p.as_str() != BIAS).map(|p| p.as_str()).collect();
    if !supplies.is_empty() {
        text += &format!("\tinout {};\n", supplies.join(", "));
    }

    text += "\n\t// Function\n\n";
    for pin in logic.pins() {
        let names: Vec<&str> = logic.inputs.iter().map(|p| if pin.n { p.n.as_str() } else { p.p.as_str() }).collect();
        let expr = if pin.n { dual(&logic.functions[pin.output]) } else { logic.functions[pin.output].clone() };
        text += &format!("\tassign {} = {};\n", pin.name, render(&expr, &names, "~"));
    }

    text += "\n\t// Timing\n\n\tspecify\n";
    for pin in logic.pins() {
        for arc in logic.arcs.iter().filter(|a| a.output == pin.output) {
            let related = if pin.n { &logic.inputs[arc.input].n } else { &logic.inputs[arc.input].p };
            let arcs = arc_tables(libraries, &desc.name, &pin.name, related)?;
            let rise = specify_delay(&arcs.iter().map(|a| &a.cell_rise).collect::<Vec<_>>()).map_err(|e| format!("{related} to {} rising: {e}", pin.name))?;
            let fall = specify_delay(&arcs.iter().map(|a| &a.cell_fall).collect::<Vec<_>>()).map_err(|e| format!("{related} to {} falling: {e}", pin.name))?;
            text += &format!("\t\t({related} => {}) = ({:.3}, {:.3});\n", pin.name, rise, fall);
        }
    }
    text += "\tendspecify\n\nendmodule\n`endcelldefine\n";
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sense::{pairs, parse_function};

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn figures_keep_six_significant_digits() {
        assert_eq!(figure(0.0705661234), "0.0705661");
        assert_eq!(figure(148.78), "148.78");
        assert_eq!(figure(125.0), "125");
        assert_eq!(figure(48123.456), "48123.5");
        assert_eq!(figure(-0.00312345678), "-0.00312346");
        assert_eq!(figure(0.0), "0");
        assert_eq!(figure(-0.0), "0");
        assert_eq!(figure(1.2), "1.2");
        assert_eq!(figure(1.08), "1.08");
    }

    #[test]
    fn n_legs_take_the_dual_function() {
        let inputs = pairs(&names(&["X0P", "X0N", "X1P", "X1N", "X2P", "X2N"]), "input").unwrap();
        let outputs = pairs(&names(&["CP", "CN"]), "output").unwrap();
        let majority = parse_function("CP = X0P & X1P | X0P & X2P | X1P & X2P", &inputs, &outputs).unwrap().remove(0);
        assert_eq!(function(&majority, &inputs, false), "(X0P & X1P) | (X0P & X2P) | (X1P & X2P)");
        // the majority is its own dual
        assert_eq!(function(&majority, &inputs, true), "(X0N | X1N) & (X0N | X2N) & (X1N | X2N)");
        let and = parse_function("CP = X0P & !X1P", &inputs, &outputs).unwrap().remove(0);
        assert_eq!(function(&and, &inputs, true), "X0N | !X1N");
        let xor = parse_function("CP = X0P ^ X1P", &inputs, &outputs).unwrap().remove(0);
        assert_eq!(function(&xor, &inputs, true), "!(X0N ^ X1N)");
        assert_eq!(render(&and, &["a", "b"], "~"), "a & ~b");
    }

    #[test]
    fn the_dual_is_the_complement_of_the_complemented_inputs() {
        let inputs = pairs(&names(&["X0P", "X0N", "X1P", "X1N", "X2P", "X2N"]), "input").unwrap();
        let outputs = pairs(&names(&["CP", "CN"]), "output").unwrap();
        for text in ["CP = X0P & X1P | X0P & X2P | X1P & X2P", "CP = X0P & !X1P", "CP = X0P ^ X1P | X2P", "CP = !(X0P | X1P) & X2P"] {
            let expr = parse_function(text, &inputs, &outputs).unwrap().remove(0);
            for code in crate::sense::codes(3) {
                let inverted: Vec<bool> = code.iter().map(|b| !b).collect();
                assert_eq!(dual(&expr).eval(&inverted), !expr.eval(&code), "{text} at {code:?}");
            }
        }
    }

    fn ramp_table(start: f64) -> Table {
        let mut table = Table::default();
        for s in 0..5 {
            for l in 0..5 {
                table.values[s][l] = start + 0.01 * (s + l) as f64;
            }
        }
        table
    }

    #[test]
    fn specify_delays_lie_within_every_corner() {
        let tt = ramp_table(0.06);
        let ss = ramp_table(0.065);
        assert!((specify_delay(&[&tt, &ss]).unwrap() - 0.07).abs() < 1e-12, "tt's reference point lies in both");
        let slow = ramp_table(0.09);
        assert!((specify_delay(&[&tt, &slow]).unwrap() - 0.086).abs() < 1e-12, "moved up to 0.95 of the slow corner's least, 0.0855 ns, in whole picoseconds");
        // 0.95 x 0.2256 = 0.21432 ns: 0.214 would lie outside, so the delay rounds up
        let (fast, slow) = (ramp_table(0.2), ramp_table(0.2256));
        assert!((specify_delay(&[&fast, &slow]).unwrap() - 0.215).abs() < 1e-12);
        assert!((specify_delay(&[&slow, &fast]).unwrap() - 0.236).abs() < 1e-12, "the slow corner's own 0.2356 ns lies within");
        // 0.10051 to 0.10099 ns holds no whole picosecond
        let (a, b) = (ramp_table(0.10), ramp_table(0.1058));
        let mut c = ramp_table(0.0);
        c.values = [[0.09618; 5]; 5];
        assert!(specify_delay(&[&a, &b, &c]).unwrap_err().contains("no whole picosecond"));
        let (late, early) = (ramp_table(0.2), ramp_table(0.12));
        assert!((specify_delay(&[&late, &early]).unwrap() - 0.21).abs() < 1e-12, "the late corner's value lies under 1.05 of the early one's greatest");
        let (late, early) = (ramp_table(0.21), ramp_table(0.12));
        assert!((specify_delay(&[&late, &early]).unwrap() - 0.21).abs() < 1e-12, "moved down to 1.05 of the early corner's greatest");
        // 1.05 x 0.14 = 0.147 against 0.95 x 0.16 = 0.152
        assert!(specify_delay(&[&tt, &ramp_table(0.16)]).unwrap_err().contains("do not overlap"));
        assert!(specify_delay(&[&tt, &ramp_table(0.154)]).is_ok(), "0.95 x 0.154 = 0.1463 is under 0.147");
        assert!(specify_delay(&[]).is_err());
    }
}
