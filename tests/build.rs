use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("odlay-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn odlay(args: &[&str], deck: Option<&Path>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_odlay"));
    command.args(args).env_remove("ODLAY_DECK");
    if let Some(dir) = deck {
        command.env("ODLAY_DECK", dir);
    }
    command.output().unwrap()
}

fn kit_files() -> (PathBuf, PathBuf, PathBuf) {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT names the kits"));
    let klayout = root.join("ihp-sg13g2/libs.tech/klayout");
    let decks = klayout.join("tech/drc/rule_decks");
    (
        decks.join("sg13g2_tech_default.json"),
        klayout.join("python/sg13g2_pycell_lib/sg13g2_tech_mod.json"),
        decks.join("layers_def.drc"),
    )
}

/// A copy of the kit's deck values with `edit` applied to the default file.
fn deck_copy(name: &str, edit: impl Fn(String) -> String, edit_tech: impl Fn(String) -> String) -> PathBuf {
    let dir = scratch(name);
    let (default, tech, layers) = kit_files();
    std::fs::write(dir.join("sg13g2_tech_default.json"), edit(std::fs::read_to_string(default).unwrap())).unwrap();
    std::fs::write(dir.join("sg13g2_tech_mod.json"), edit_tech(std::fs::read_to_string(tech).unwrap())).unwrap();
    std::fs::copy(layers, dir.join("layers_def.drc")).unwrap();
    dir
}

fn keep(text: String) -> String {
    text
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn build(out: &Path, cells: &str, names: &[&str], deck: Option<&Path>) -> Output {
    let mut args = vec!["build", "--out", out.to_str().unwrap(), "--cells", cells];
    args.extend_from_slice(names);
    odlay(&args, deck)
}

/// Widths and heights of every boundary on the Cont layer of a written cell.
fn contact_sizes(gds: &Path) -> Vec<(i32, i32)> {
    layer_rects(gds, 6, 0).iter().map(|r| (r.2 - r.0, r.3 - r.1)).collect()
}

#[test]
fn same_inputs_give_same_bytes() {
    let (a, b) = (scratch("bytes-a"), scratch("bytes-b"));
    assert!(build(&a, "cells", &["DLY1", "BIASREF"], None).status.success());
    assert!(build(&b, "cells", &["DLY1", "BIASREF"], None).status.success());
    for cell in ["DLY1", "BIASREF", "TAP"] {
        for (dir, ext) in [("gds", "gds"), ("lef", "lef")] {
            let name = format!("{dir}/{cell}.{ext}");
            let (x, y) = (std::fs::read(a.join(&name)), std::fs::read(b.join(&name)));
            if cell == "TAP" {
                assert!(x.is_err() && y.is_err(), "TAP was not asked for");
                continue;
            }
            assert_eq!(x.unwrap(), y.unwrap(), "{name} differs between two builds");
        }
    }
}

#[test]
fn layout_does_not_depend_on_the_cells_built_before_it() {
    // BIASREF is solved before CM42_COUT in a build of both; on one shared z3 context that changed
    // CM42_COUT's track order
    let (alone, after) = (scratch("order-alone"), scratch("order-after"));
    assert!(build(&alone, "cells", &["CM42_COUT"], None).status.success());
    assert!(build(&after, "cells", &["BIASREF", "CM42_COUT"], None).status.success());
    for name in ["gds/CM42_COUT.gds", "lef/CM42_COUT.lef", "report/CM42_COUT.txt"] {
        let (x, y) = (std::fs::read(alone.join(name)).unwrap(), std::fs::read(after.join(name)).unwrap());
        let strip = |bytes: Vec<u8>| String::from_utf8_lossy(&bytes).lines().filter(|l| !l.starts_with("solve_seconds")).collect::<Vec<_>>().join("\n");
        if name.ends_with(".gds") {
            assert!(x == y, "{name} depends on the cells built before it");
        } else {
            assert_eq!(strip(x), strip(y), "{name} depends on the cells built before it");
        }
    }
}

#[test]
fn garbled_contact_reaches_the_layout() {
    let deck = deck_copy("cnt-a", |t| t.replace("\"Cnt_a\": 0.16", "\"Cnt_a\": 0.15"), keep);
    let out = scratch("cnt-a-out");
    let output = build(&out, "cells", &["DLY1"], Some(&deck));
    assert!(output.status.success(), "{}", stderr(&output));
    let sizes = contact_sizes(&out.join("gds/DLY1.gds"));
    assert!(!sizes.is_empty());
    assert!(sizes.iter().all(|&s| s == (150, 150)), "contacts {:?}", &sizes[..4]);
}

#[test]
fn default_file_wins_on_a_shared_key() {
    // the PyCell file alone says 0.15: the default file's 0.16 must stand
    let deck = deck_copy("wins", keep, |t| t.replace("\"Cnt_a\": 0.16", "\"Cnt_a\": 0.15"));
    let out = scratch("wins-out");
    let output = build(&out, "cells", &["DLY1"], Some(&deck));
    assert!(output.status.success(), "{}", stderr(&output));
    let sizes = contact_sizes(&out.join("gds/DLY1.gds"));
    assert!(sizes.iter().all(|&s| s == (160, 160)));
}

#[test]
fn missing_rule_names_rule_and_file() {
    let drop = |t: String| t.replace("\"Cnt_a\": 0.16,", "");
    let deck = deck_copy("missing", drop, drop);
    let out = scratch("missing-out");
    let output = build(&out, "cells", &["DLY1"], Some(&deck));
    assert!(!output.status.success());
    let text = stderr(&output);
    assert!(text.contains("rule Cnt_a") && text.contains("sg13g2_tech_default.json"), "{text}");
    assert!(!out.join("gds").exists());
}

#[test]
fn non_numeric_rule_stops_before_any_file() {
    let deck = deck_copy("text", |t| t.replace("\"Cnt_a\": 0.16", "\"Cnt_a\": \"0.16um\""), keep);
    let out = scratch("text-out");
    let output = build(&out, "cells", &["DLY1"], Some(&deck));
    assert!(!output.status.success());
    let text = stderr(&output);
    assert!(text.contains("rule Cnt_a") && text.contains("not a number"), "{text}");
    assert!(!out.join("gds").exists() && !out.join("lef").exists());
}

#[test]
fn rule_given_twice_in_one_file_is_refused() {
    let deck = deck_copy("twice", |t| t.replace("\"Cnt_a\": 0.16,", "\"Cnt_a\": 0.16,\n        \"Cnt_a\": 0.15,"), keep);
    let out = scratch("twice-out");
    let output = build(&out, "cells", &["DLY1"], Some(&deck));
    assert!(!output.status.success());
    assert!(stderr(&output).contains("given more than once"), "{}", stderr(&output));
}

#[test]
fn kit_text_values_of_unused_rules_do_not_stop_a_build() {
    let (default, _, _) = kit_files();
    let text = std::fs::read_to_string(default).unwrap();
    assert!(text.contains("\"LBE_h\": \"No value\""), "the kit no longer holds the text value this test relies on");
    let out = scratch("lbe");
    let output = build(&out, "cells", &["FILL"], None);
    assert!(output.status.success(), "{}", stderr(&output));
}

#[test]
fn garbled_deck_file_fails() {
    let deck = deck_copy("garbled", |t| t.replacen('{', "[", 1), keep);
    let out = scratch("garbled-out");
    let output = build(&out, "cells", &["FILL"], Some(&deck));
    assert!(!output.status.success());
    assert!(stderr(&output).contains("not readable as JSON"), "{}", stderr(&output));
}

#[test]
fn missing_deck_folder_fails() {
    let out = scratch("nodeck-out");
    let output = build(&out, "cells", &["FILL"], Some(Path::new("/nonexistent/deck")));
    assert!(!output.status.success());
    assert!(!out.join("gds").exists());
}

#[test]
fn missing_text_layer_fails() {
    let dir = deck_copy("text-layer", keep, keep);
    let layers = std::fs::read_to_string(dir.join("layers_def.drc")).unwrap();
    let without: String = layers.lines().filter(|l| !l.starts_with("metal1_text")).map(|l| format!("{l}\n")).collect();
    std::fs::write(dir.join("layers_def.drc"), without).unwrap();
    let out = scratch("text-layer-out");
    let output = build(&out, "cells", &["DLY1"], Some(&dir));
    assert!(!output.status.success());
    assert!(stderr(&output).contains("no layer named metal1_text"), "{}", stderr(&output));
    assert!(!out.join("gds/DLY1.gds").exists());
}

#[test]
fn every_pin_is_labelled_on_its_text_layer_too() {
    let out = scratch("text-labels");
    assert!(build(&out, "cells", &["DLY1", "CENTRAL4"], None).status.success());
    for cell in ["DLY1", "CENTRAL4"] {
        let library = gds21::GdsLibrary::load(out.join(format!("gds/{cell}.gds"))).unwrap();
        let top = library.structs.iter().find(|s| s.name == cell).unwrap();
        let labels = |texttype: i16| {
            let mut found: Vec<(String, i16, i32, i32)> = top
                .elems
                .iter()
                .filter_map(|e| if let gds21::GdsElement::GdsTextElem(t) = e { Some(t) } else { None })
                .filter(|t| t.texttype == texttype)
                .map(|t| (t.string.clone(), t.layer, t.xy.x, t.xy.y))
                .collect();
            found.sort();
            found
        };
        // Metal1 8/2 and 8/25, Metal2 10/2 and 10/25 in the kit's layers_def.drc
        let (pins, texts) = (labels(2), labels(25));
        assert!(pins.iter().any(|p| p.0 == "VBN" && p.1 == 10), "{cell}: {pins:?}");
        assert!(pins.iter().any(|p| p.0 == "VDD" && p.1 == 8), "{cell}: {pins:?}");
        assert_eq!(pins, texts, "{cell}");
    }
}

#[test]
fn unknown_kit_is_refused() {
    let out = scratch("nokit");
    let output = odlay(
        &["build", "--out", out.to_str().unwrap(), "--template", "tests/cases/nokit/template.toml", "FILL"],
        None,
    );
    assert!(!output.status.success());
    assert!(stderr(&output).contains("nokit is not a kit ODLAY draws for"), "{}", stderr(&output));
    assert!(!out.join("gds").exists());
}

#[test]
fn unsat_description_writes_no_file() {
    let out = scratch("unsat");
    let output = build(&out, "tests/cases/unsat", &["WIDE"], None);
    assert!(!output.status.success());
    let text = stderr(&output);
    assert!(text.contains("cell WIDE") && text.contains("unsat") && text.contains("constraint group"), "{text}");
    assert!(!out.join("gds/WIDE.gds").exists() && !out.join("lef/WIDE.lef").exists());
}

#[test]
fn resource_limit_is_an_error() {
    let out = scratch("limit");
    let output = build(&out, "tests/cases/limit", &["TINY"], None);
    assert!(!output.status.success());
    let text = stderr(&output);
    assert!(text.contains("cell TINY") && text.contains("unknown"), "{text}");
    assert!(!out.join("gds/TINY.gds").exists());
}

fn site_lef(template: &str) -> Output {
    let file = scratch("site").join("site.lef");
    odlay(&["site-lef", "--template", template, "--file", file.to_str().unwrap()], None)
}

#[test]
fn widest_row_cell_is_240_sites() {
    let out = scratch("width");
    let output = build(&out, "tests/cases/width", &["W240"], None);
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(String::from_utf8_lossy(&output.stdout).contains("W240: 240 sites"));
    for (cell, sites) in [("W241", 241), ("W242", 242)] {
        let output = build(&out, "tests/cases/width", &[cell], None);
        assert!(!output.status.success(), "{cell} was built");
        assert!(stderr(&output).contains(&format!("cell {cell}")) && stderr(&output).contains("unsat"), "{}", stderr(&output));

        // the same description under a 250-site bound shows how wide it is
        let wider = scratch(&format!("width-{cell}"));
        let output = odlay(
            &["build", "--out", wider.to_str().unwrap(), "--cells", "tests/cases/width", "--template",
              "tests/cases/template/max_sites_250.toml", cell],
            None,
        );
        assert!(output.status.success(), "{}", stderr(&output));
        assert!(String::from_utf8_lossy(&output.stdout).contains(&format!("{cell}: {sites} sites")));
    }
}

#[test]
fn channel_of_fewer_than_three_tracks_is_refused() {
    // two tracks less in the row put the rppd rows 0.84 um lower: two channel tracks
    let output = site_lef("tests/cases/template/tracks_16.toml");
    assert!(!output.status.success());
    assert!(stderr(&output).contains("channel holds 2 tracks, fewer than 3"), "{}", stderr(&output));

    // the template itself holds exactly four
    let output = site_lef("tests/cases/template/min_tracks_5.toml");
    assert!(!output.status.success());
    assert!(stderr(&output).contains("channel holds 4 tracks, fewer than 5"), "{}", stderr(&output));
}

#[test]
fn rail_narrower_than_the_metal_rule_is_refused() {
    let output = site_lef("tests/cases/template/thin_rail.toml");
    assert!(!output.status.success());
    assert!(stderr(&output).contains("rails.width"), "{}", stderr(&output));
}

#[test]
fn committed_site_lef_is_the_generated_one() {
    let file = scratch("site-now").join("site.lef");
    let output = odlay(&["site-lef", "--file", file.to_str().unwrap()], None);
    assert!(output.status.success());
    assert_eq!(std::fs::read(file).unwrap(), std::fs::read("lef/odlay_site.lef").unwrap());
}

fn kit_cdl(out: &Path, cells: &str, names: &[&str]) -> Output {
    let mut args = vec!["kit-cdl", "--out", out.to_str().unwrap(), "--cells", cells];
    args.extend_from_slice(names);
    odlay(&args, None)
}

fn kit_files_in(dir: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(dir)
        .unwrap()
        .filter_map(|e| e.ok().map(|e| e.file_name().to_string_lossy().into_owned()))
        .filter(|n| n.ends_with(".kit.cdl"))
        .collect();
    names.sort();
    names
}

#[test]
fn committed_kit_cdl_is_the_generated_one() {
    let out = scratch("kit-cdl");
    assert!(build(&out, "cells", &[], None).status.success());
    let output = kit_cdl(&out, "cells", &[]);
    assert!(output.status.success(), "{}", stderr(&output));
    let committed = kit_files_in(Path::new("cells"));
    assert_eq!(committed, kit_files_in(&out.join("cdl")));
    for name in &committed {
        let (old, new) = (std::fs::read_to_string(Path::new("cells").join(name)), std::fs::read_to_string(out.join("cdl").join(name)));
        assert_eq!(old.unwrap(), new.unwrap(), "cells/{name} is not the generated one; run make kit-cdl");
    }
}

#[test]
fn kit_cdl_without_its_schematic_or_layout_fails() {
    let out = scratch("kit-cdl-nocdl");
    assert!(build(&out, "tests/cases/chain", &["CHAIN2"], None).status.success());
    let output = kit_cdl(&out, "tests/cases/chain", &["CHAIN2"]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("CHAIN2.cdl"), "{}", stderr(&output));

    let empty = scratch("kit-cdl-nogds");
    let output = kit_cdl(&empty, "cells", &["DLY1"]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("DLY1.gds"), "{}", stderr(&output));
    assert!(!empty.join("cdl").exists());
}

#[test]
fn seventeen_unit_tails_fit_a_row_cell() {
    // CM42_SUM's 9I plus 8I of unit tails in one row of the NMOS band, which the
    // tapless template's 80 sites could not hold
    let out = scratch("sum-tails");
    let output = build(&out, "tests/cases/sum_tails", &["SUMTAILS"], None);
    assert!(output.status.success(), "{}", stderr(&output));
    let report = std::fs::read_to_string(out.join("report/SUMTAILS.txt")).unwrap();
    let sites: i64 = report.lines().find_map(|l| l.strip_prefix("width_sites ")).unwrap().parse().unwrap();
    assert!(sites > 80 && sites <= 240, "{sites} sites");
}

#[test]
fn input_gates_are_not_joined_across_a_ground_column() {
    let out = scratch("gatebar");
    let output = build(&out, "tests/cases/gatebar", &["GATEBAR"], None);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("would be joined across a VSS column"), "{}", stderr(&output));
    assert!(!out.join("gds/GATEBAR.gds").exists());
}

/// Rectangles of one GDS layer in a written cell, as (x0, y0, x1, y1).
fn layer_rects(gds: &Path, layer: i16, datatype: i16) -> Vec<(i32, i32, i32, i32)> {
    let library = gds21::GdsLibrary::load(gds).unwrap();
    let mut rects = Vec::new();
    for s in &library.structs {
        for e in &s.elems {
            if let gds21::GdsElement::GdsBoundary(b) = e {
                if b.layer == layer && b.datatype == datatype {
                    let xs: Vec<i32> = b.xy.iter().map(|p| p.x).collect();
                    let ys: Vec<i32> = b.xy.iter().map(|p| p.y).collect();
                    rects.push((*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap()));
                }
            }
        }
    }
    rects
}

#[test]
fn fill_ties_both_wells_along_its_width() {
    let out = scratch("fill-taps");
    assert!(build(&out, "cells", &["FILL"], None).status.success());
    let gds = out.join("gds/FILL.gds");
    let (activ, cont, psd, nwell) = (layer_rects(&gds, 1, 0), layer_rects(&gds, 6, 0), layer_rects(&gds, 14, 0), layer_rects(&gds, 31, 0));

    // a strip centred on each rail edge, whole width, one contact on each
    assert_eq!(activ, vec![(0, -150, 480, 150), (0, 7410, 480, 7710)]);
    assert_eq!(cont.len(), 2);

    // pSD over the p-tap strip and short of the n-tap strip; NWell past the n-tap strip
    assert!(psd.iter().any(|r| r.1 < -150 && r.3 > 150 && r.0 < 0 && r.2 > 480), "{psd:?}");
    assert!(psd.iter().all(|r| r.3 < 7410), "{psd:?}");
    assert!(nwell.iter().any(|r| r.3 > 7710 && r.0 < 0 && r.2 > 480), "{nwell:?}");
}

/// (pin or "OBS", layer, rect in nm) of every RECT in a LEF macro, and the USE of each pin.
fn lef_rects(text: &str) -> (Vec<(String, String, [i64; 4])>, BTreeMap<String, String>) {
    let (mut rects, mut uses) = (Vec::new(), BTreeMap::new());
    let (mut owner, mut layer) = (String::new(), String::new());
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["PIN", name] => owner = name.to_string(),
            ["OBS"] => owner = "OBS".into(),
            ["USE", what, ";"] => {
                uses.insert(owner.clone(), what.to_string());
            }
            ["LAYER", name, ";"] => layer = name.to_string(),
            ["RECT", x0, y0, x1, y1, ";"] => {
                let nm = |w: &str| (w.parse::<f64>().unwrap() * 1000.0).round() as i64;
                rects.push((owner.clone(), layer.clone(), [nm(x0), nm(y0), nm(x1), nm(y1)]));
            }
            _ => {}
        }
    }
    (rects, uses)
}

#[test]
fn no_obstruction_covers_a_signal_pin() {
    let out = scratch("lef-obs");
    assert!(build(&out, "cells", &[], None).status.success());
    for cell in ["BIASREF", "DLY1", "FILL_PAIR", "ROWS2"] {
        let text = std::fs::read_to_string(out.join(format!("lef/{cell}.lef"))).unwrap();
        let (rects, uses) = lef_rects(&text);
        let pins: Vec<_> = rects.iter().filter(|r| r.0 != "OBS" && uses.get(&r.0).map(String::as_str) == Some("SIGNAL")).collect();
        assert!(!pins.is_empty(), "{cell} has no signal pin");
        for obs in rects.iter().filter(|r| r.0 == "OBS") {
            for pin in &pins {
                let (a, b) = (obs.2, pin.2);
                let overlap = obs.1 == pin.1 && a[0] < b[2] && b[0] < a[2] && a[1] < b[3] && b[1] < a[3];
                assert!(!overlap, "{cell}: OBS {:?} on {} covers pin {} {:?}", a, obs.1, pin.0, b);
            }
        }
    }
}

#[test]
fn rppd_of_another_width_is_refused() {
    let out = scratch("wide-rppd");
    let output = build(&out, "tests/cases/wide_rppd", &["WIDERPPD"], None);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("cell R: w 600 nm: an rppd load is drawn 500 nm wide (Rppd_a)"), "{}", stderr(&output));
}

#[test]
fn slice_numbers_a_port_name_shared_by_two_cells_in_their_order() {
    let cells = scratch("slice-names");
    std::fs::copy("tests/cases/slice_names/PAIRNAMES.toml", cells.join("PAIRNAMES.toml")).unwrap();
    std::fs::copy("cells/FILL.toml", cells.join("FILL.toml")).unwrap();
    let dly1 = std::fs::read_to_string("cells/DLY1.toml").unwrap();
    std::fs::write(cells.join("DLY1.toml"), &dly1).unwrap();
    std::fs::write(cells.join("DLYB.toml"), dly1.replace("name = \"DLY1\"", "name = \"DLYB\"")).unwrap();
    let out = scratch("slice-names-out");
    let output = build(&out, cells.to_str().unwrap(), &["PAIRNAMES"], None);
    assert!(output.status.success(), "{}", stderr(&output));
    let lef = std::fs::read_to_string(out.join("lef/PAIRNAMES.lef")).unwrap();
    let left = |pin: &str| {
        let at = lef.find(&format!("PIN {pin}\n")).unwrap_or_else(|| panic!("no pin {pin}"));
        let rect = lef[at..].lines().find(|l| l.trim_start().starts_with("RECT")).unwrap();
        rect.split_whitespace().nth(1).unwrap().parse::<f64>().unwrap()
    };
    // DLY1 is placed first, DLYB past the FILL
    assert!(left("AP0") < left("AP1") && left("YN0") < left("YN1"), "{lef}");
}

#[test]
fn slice_pin_that_is_no_port_is_refused() {
    let cells = scratch("slice-undeclared");
    let slice = std::fs::read_to_string("tests/cases/slice_names/PAIRNAMES.toml").unwrap();
    std::fs::write(cells.join("PAIRNAMES.toml"), slice.replace("\"AP1\", ", "")).unwrap();
    std::fs::copy("cells/FILL.toml", cells.join("FILL.toml")).unwrap();
    let dly1 = std::fs::read_to_string("cells/DLY1.toml").unwrap();
    std::fs::write(cells.join("DLY1.toml"), &dly1).unwrap();
    std::fs::write(cells.join("DLYB.toml"), dly1.replace("name = \"DLY1\"", "name = \"DLYB\"")).unwrap();
    let out = scratch("slice-undeclared-out");
    let output = build(&out, cells.to_str().unwrap(), &["PAIRNAMES"], None);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("pin AP1 is no port of the cell"), "{}", stderr(&output));
}

#[test]
fn slice_numbering_that_repeats_a_pin_name_is_refused() {
    let cells = scratch("slice-repeat");
    let inv = std::fs::read_to_string("tests/cases/pmos/INV2.toml").unwrap();
    std::fs::write(cells.join("INV2.toml"), &inv).unwrap();
    std::fs::write(cells.join("INVB.toml"), inv.replace("name = \"INV2\"", "name = \"INVB\"").replace("\"A\"", "\"A1\"")).unwrap();
    let row: Vec<String> = std::iter::repeat("\"INV2\"".to_string()).take(11).chain(["\"INVB\"".to_string()]).collect();
    let slice = format!("name = \"REPEAT\"\nkind = \"slice\"\nports = [\"VBN\", \"VDD\", \"VSS\"]\nrows = [[{}]]\n", row.join(", "));
    std::fs::write(cells.join("REPEAT.toml"), slice).unwrap();
    let out = scratch("slice-repeat-out");
    let output = build(&out, cells.to_str().unwrap(), &["REPEAT"], None);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("A1 of INVB and a port of INV2 would both be pin A10"), "{}", stderr(&output));
}
