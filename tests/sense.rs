use std::path::{Path, PathBuf};
use std::process::{Command, Output};

/// A fresh copy of the project's cells in a folder of its own, with the sense cases beside them
/// when `cases` is set.
fn project_copy(name: &str, cases: bool) -> PathBuf {
    let root = std::env::temp_dir().join(format!("odlay-sense-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&root);
    let cells = root.join("cells");
    std::fs::create_dir_all(&cells).unwrap();
    let mut sources = vec![PathBuf::from("cells")];
    if cases {
        sources.push(PathBuf::from("tests/cases/sense"));
    }
    for source in sources {
        for entry in std::fs::read_dir(&source).unwrap() {
            let path = entry.unwrap().path();
            std::fs::copy(&path, cells.join(path.file_name().unwrap())).unwrap();
        }
    }
    root
}

fn sense(root: &Path, names: &[&str]) -> Output {
    let (cells, out) = (root.join("cells"), root.join("build"));
    let mut command = Command::new(env!("CARGO_BIN_EXE_odlay"));
    command.args(["sense", "--cells", cells.to_str().unwrap(), "--out", out.to_str().unwrap()]);
    command.args(names).output().unwrap()
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

fn passes(root: &Path, names: &[&str]) -> String {
    let output = sense(root, names);
    assert!(output.status.success(), "{}", text(&output));
    text(&output)
}

fn fails(root: &Path, names: &[&str]) -> String {
    let output = sense(root, names);
    assert!(!output.status.success(), "{}", text(&output));
    text(&output)
}

#[test]
fn dly1_follows_its_input() {
    let root = project_copy("dly1", false);
    let printed = passes(&root, &["DLY1"]);
    assert!(printed.contains("AP=0: YP -") && printed.contains("AP=1: YP +"), "{printed}");
    assert!(printed.contains("DLY1: pass"), "{printed}");
    let report = std::fs::read_to_string(root.join("build/sense/DLY1.txt")).unwrap();
    assert!(printed.contains(&report), "the report is what was printed");
}

#[test]
fn cells_without_a_function_are_listed_once() {
    let root = project_copy("all", false);
    let printed = passes(&root, &[]);
    let listed: Vec<&str> = printed.lines().filter(|l| l.starts_with("not checked, no function:")).collect();
    assert_eq!(listed.len(), 1, "{printed}");
    assert!(listed[0].contains(" BIASREF ") && listed[0].contains(" TAP"), "{printed}");
    assert!(printed.contains("DLY1: pass"), "{printed}");
}

#[test]
fn swapped_legs_fail() {
    let root = project_copy("swapped", false);
    let patch = std::fs::canonicalize("tests/faults/dly1_swapped_legs.patch").unwrap();
    let applied = Command::new("patch").args(["-p1", "-d"]).arg(&root).arg("-i").arg(&patch).output().unwrap();
    assert!(applied.status.success(), "{}", text(&applied));
    let printed = fails(&root, &["DLY1"]);
    assert!(printed.contains("DLY1: FAIL, 2 wrong and 0 undecided of 2"), "{printed}");
}

#[test]
fn wrong_sense_in_the_description_fails() {
    let root = project_copy("wrong", true);
    let printed = fails(&root, &["WRONGSENSE"]);
    assert!(printed.contains("expected 1, wrong"), "{printed}");
    assert!(printed.contains("least margin -"), "{printed}");
}

#[test]
fn ngspice_error_fails() {
    let root = project_copy("nomodel", true);
    let printed = fails(&root, &["NOMODEL"]);
    assert!(printed.contains("ngspice failed") && printed.contains("nokit_nmos"), "{printed}");
    assert!(root.join("build/sense/NOMODEL/sense.log").is_file());
}

#[test]
fn majority_of_three_passes_every_code() {
    let root = project_copy("majority", true);
    let printed = passes(&root, &["MAJ3"]);
    assert_eq!(printed.lines().filter(|l| l.contains(", right")).count(), 8, "{printed}");
}

#[test]
fn named_cell_without_a_function_fails() {
    let root = project_copy("nofunction", false);
    let printed = fails(&root, &["BIASREF"]);
    assert!(printed.contains("has no function to check"), "{printed}");
}

#[test]
fn missing_bias_schematic_fails() {
    let root = project_copy("nobias", false);
    std::fs::remove_file(root.join("cells/BIASREF.cdl")).unwrap();
    let printed = fails(&root, &["DLY1"]);
    assert!(printed.contains("BIASREF.cdl"), "{printed}");
}

#[test]
fn garbled_function_fails_before_ngspice() {
    let root = project_copy("garbled", false);
    let file = root.join("cells/DLY1.toml");
    let edited = std::fs::read_to_string(&file).unwrap().replace("function = \"YP = AP\"", "function = \"YN = AP\"");
    std::fs::write(&file, edited).unwrap();
    let printed = fails(&root, &["DLY1"]);
    assert!(printed.contains("YN at column 1 is not a P output"), "{printed}");
    assert!(!root.join("build/sense/DLY1/sense.sp").exists());
}

#[test]
fn cm2cmos_output_follows_ap_from_rail_to_rail() {
    let root = project_copy("cm2cmos", false);
    let printed = passes(&root, &["CM2CMOS"]);
    assert!(printed.contains("CMOS outputs within 10 % of a rail"), "{printed}");
    assert!(printed.contains("AP=0: Y -") && printed.contains("AP=1: Y +"), "{printed}");
}

#[test]
fn cm2cmos_with_its_input_legs_swapped_fails() {
    let root = project_copy("cm2cmos-swapped", false);
    let file = root.join("cells/CM2CMOS.cdl");
    let text = std::fs::read_to_string(&file).unwrap();
    // the pre-stage's switches take each other's inputs
    let swapped = text.replace(" PN AP PTAIL ", " PN AN_ PTAIL ").replace(" PP AN PTAIL ", " PP AP PTAIL ").replace(" AN_ ", " AN ");
    assert_ne!(swapped, text, "the switches were not found");
    std::fs::write(&file, swapped).unwrap();
    let printed = fails(&root, &["CM2CMOS"]);
    assert!(printed.contains("CM2CMOS: FAIL, 2 wrong and 0 undecided of 2"), "{printed}");
}

#[test]
fn cmos_output_at_mid_rail_is_undecided() {
    let root = project_copy("cm2cmos-mid", false);
    let file = root.join("cells/CM2CMOS.cdl");
    // two short rppd to the rails, far stronger than the last inverter, hold Y near vdd/2
    let text = std::fs::read_to_string(&file).unwrap();
    let rppd = "$SUB=VSS $[rppd] m=1 l=1u w=500n ps=180n trise=0.0 b=0";
    let held = text.replace(".ENDS", &format!("RH1 Y VDD 660 {rppd}\nRH2 Y VSS 660 {rppd}\n.ENDS"));
    std::fs::write(&file, held).unwrap();
    let printed = fails(&root, &["CM2CMOS"]);
    assert!(printed.contains("undecided"), "{printed}");
}
