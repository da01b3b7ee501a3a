use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::atomic::{AtomicUsize, Ordering};

/// A fresh folder; the count keeps tests that build the same case apart.
fn scratch(name: &str) -> PathBuf {
    static COUNT: AtomicUsize = AtomicUsize::new(0);
    let n = COUNT.fetch_add(1, Ordering::SeqCst);
    let dir = std::env::temp_dir().join(format!("odlay-router-{}-{n}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// A row of 17 tracks, whose channel holds three tracks over the unit tail device.
const THREE_TRACKS: &str = "tests/cases/template/tracks_17.toml";

fn build_with(out: &Path, cells: &Path, name: &str, deck: Option<&Path>) -> Output {
    build_on(out, cells, name, deck, "tech/template.toml")
}

fn build_on(out: &Path, cells: &Path, name: &str, deck: Option<&Path>, template: &str) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_odlay"));
    command.args(["build", "--out", out.to_str().unwrap(), "--cells", cells.to_str().unwrap(), "--template", template, name]);
    command.env_remove("ODLAY_DECK");
    if let Some(dir) = deck {
        command.env("ODLAY_DECK", dir);
    }
    command.output().unwrap()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

/// Builds the case in tests/cases/FOLDER and returns the output folder.
fn built(folder: &str, name: &str) -> PathBuf {
    built_on(folder, name, "tech/template.toml")
}

fn built_on(folder: &str, name: &str, template: &str) -> PathBuf {
    let out = scratch(name);
    let output = build_on(&out, &Path::new("tests/cases").join(folder), name, None, template);
    assert!(output.status.success(), "{name}: {}", stderr(&output));
    out
}

fn refused(folder: &str, name: &str) -> String {
    refused_on(folder, name, "tech/template.toml")
}

fn refused_on(folder: &str, name: &str, template: &str) -> String {
    let out = scratch(name);
    let output = build_on(&out, &Path::new("tests/cases").join(folder), name, None, template);
    assert!(!output.status.success(), "{name} was built");
    assert!(!out.join(format!("gds/{name}.gds")).exists());
    stderr(&output)
}

/// A case's description with `edit` applied, built from a scratch folder; the output and its folder.
fn edited_into(folder: &str, name: &str, edit: impl Fn(String) -> String) -> (Output, PathBuf) {
    let cells = scratch(&format!("{name}-cells"));
    let text = std::fs::read_to_string(Path::new("tests/cases").join(folder).join(format!("{name}.toml"))).unwrap();
    let changed = edit(text.clone());
    assert_ne!(changed, text, "the edit changed nothing");
    std::fs::write(cells.join(format!("{name}.toml")), changed).unwrap();
    let out = scratch(&format!("{name}-out"));
    (build_with(&out, &cells, name, None), out)
}

fn edited(folder: &str, name: &str, edit: impl Fn(String) -> String) -> Output {
    edited_into(folder, name, edit).0
}

/// The report of an edited case that must build.
fn built_after(folder: &str, name: &str, edit: impl Fn(String) -> String) -> Report {
    let (output, out) = edited_into(folder, name, edit);
    assert!(output.status.success(), "{}", stderr(&output));
    Report::read(&out, name)
}

/// The stderr of an edited case that must not build.
fn refused_after(folder: &str, name: &str, edit: impl Fn(String) -> String) -> String {
    let output = edited(folder, name, edit);
    assert!(!output.status.success(), "the edited {name} was built");
    stderr(&output)
}

type Segment = (i64, i64, i64);

struct Report {
    width: i64,
    tracks: i64,
    devices: BTreeMap<String, (i64, i64)>,
    trunks: BTreeMap<String, Vec<Segment>>,
}

impl Report {
    fn read(out: &Path, name: &str) -> Report {
        let text = std::fs::read_to_string(out.join(format!("report/{name}.txt"))).unwrap();
        let mut report = Report { width: 0, tracks: 0, devices: BTreeMap::new(), trunks: BTreeMap::new() };
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                ["width_sites", w] => report.width = w.parse().unwrap(),
                ["tracks", t] => report.tracks = t.parse().unwrap(),
                ["device", name, "column", x, "sites", s] => {
                    report.devices.insert(name.to_string(), (x.parse().unwrap(), s.parse().unwrap()));
                }
                ["trunk", name, rest @ ..] => {
                    let segments = rest
                        .chunks(3)
                        .map(|c| {
                            assert_eq!(c[0], "track", "{line}");
                            let (lo, hi) = c[2].split_once("..").unwrap();
                            (c[1].parse().unwrap(), lo.parse().unwrap(), hi.parse().unwrap())
                        })
                        .collect();
                    report.trunks.insert(name.to_string(), segments);
                }
                _ => {}
            }
        }
        report
    }

    /// Twice the centre of a device, in sites.
    fn centre2(&self, device: &str) -> i64 {
        let (x, sites) = self.devices[device];
        2 * x + sites
    }

    /// The column of a switch's drain: the middle of source, drain, source.
    fn drain(&self, device: &str) -> i64 {
        self.devices[device].0 + 3
    }
}

/// Boundaries of one layer in a written cell, as (x0, y0, x1, y1) in nm.
fn rects(gds: &Path, layer: i16) -> Vec<(i32, i32, i32, i32)> {
    let library = gds21::GdsLibrary::load(gds).unwrap();
    let mut found = Vec::new();
    for s in &library.structs {
        for e in &s.elems {
            if let gds21::GdsElement::GdsBoundary(b) = e {
                if b.layer == layer && b.datatype == 0 {
                    let xs: Vec<i32> = b.xy.iter().map(|p| p.x).collect();
                    let ys: Vec<i32> = b.xy.iter().map(|p| p.y).collect();
                    found.push((*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap()));
                }
            }
        }
    }
    found
}

const METAL1: i16 = 8;
const VIA1: i16 = 19;
const METAL2: i16 = 10;
const SITE: i32 = 480;
const PITCH: i32 = 420;

fn column_x(column: i64) -> i32 {
    SITE / 2 + column as i32 * SITE
}

// internal gates

#[test]
fn internal_gate_is_reached_over_the_bias_line() {
    let out = built("ingate", "INGATE");
    let report = Report::read(&out, "INGATE");
    let mid = &report.trunks["MID"];
    assert_eq!(mid.len(), 1);
    let gds = out.join("gds/INGATE.gds");
    // bias line top 1.41 um, Mn_b 0.21 um: the spur's foot at 1.62 um, its via 0.145 um above
    let feet: Vec<_> = rects(&gds, METAL2).into_iter().filter(|r| r.1 == 1620).collect();
    assert_eq!(feet.len(), 1, "one gate spur expected, found {feet:?}");
    let x = (feet[0].0 + feet[0].2) / 2;
    assert_eq!((x - SITE / 2) % SITE, 0, "gate spur at {x} nm is off the Metal2 tracks");
    let column = ((x - SITE / 2) / SITE) as i64;
    let (mb, _) = report.devices["MB"];
    // the nearer of the two gates to the middle, the left one on a tie
    assert_eq!(column, mb + 2);
    assert!(mid[0].1 <= column && column <= mid[0].2, "MID {mid:?} misses the gate column {column}");
    assert!(rects(&gds, VIA1).iter().any(|v| (v.0 + v.2) / 2 == x && (v.1 + v.3) / 2 == 1765));
}

fn deck_with_m1_space(space: &str) -> PathBuf {
    let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT names the kits"));
    let klayout = root.join("ihp-sg13g2/libs.tech/klayout");
    let decks = klayout.join("tech/drc/rule_decks");
    let dir = scratch(&format!("deck-{space}"));
    let default = std::fs::read_to_string(decks.join("sg13g2_tech_default.json")).unwrap();
    assert!(default.contains("\"M1_b\": 0.18"));
    std::fs::write(dir.join("sg13g2_tech_default.json"), default.replace("\"M1_b\": 0.18", &format!("\"M1_b\": {space}"))).unwrap();
    std::fs::copy(klayout.join("python/sg13g2_pycell_lib/sg13g2_tech_mod.json"), dir.join("sg13g2_tech_mod.json")).unwrap();
    std::fs::copy(decks.join("layers_def.drc"), dir.join("layers_def.drc")).unwrap();
    dir
}

#[test]
fn gate_lead_clears_its_neighbours_up_to_the_metal_space() {
    // the leads of the pin and of the internal gate come 0.27 um from the strips either side
    let cells = Path::new("tests/cases/ingate");
    let at = build_with(&scratch("lead-at"), cells, "INGATE", Some(&deck_with_m1_space("0.27")));
    assert!(at.status.success(), "{}", stderr(&at));
    let past = build_with(&scratch("lead-past"), cells, "INGATE", Some(&deck_with_m1_space("0.275")));
    assert!(!past.status.success());
    let text = stderr(&past);
    // the pin's lead on MA is drawn, and refused, before the internal lead on MB
    assert!(text.contains("cell MA") && text.contains("gate lead of A") && text.contains("under M1_b"), "{text}");
}

#[test]
fn gate_bar_across_ground_is_still_refused() {
    let text = refused_after("ingate", "INGATE", |t| t.replace("d = \"Y\"\ng = \"MID\"\ns = \"TAIL\"", "d = \"Y\"\ng = \"MID\"\ns = \"VSS\"\nstart = \"drain\""));
    assert!(text.contains("MID would be joined across a VSS column"), "{text}");
}

// local mirror pairs

fn check_local(report: &Report, groups: &[(&str, &str, &str, &str)]) {
    for (a, b, about, tail) in groups {
        assert_eq!(report.centre2(a) + report.centre2(b), 2 * report.centre2(about), "{a} {b} about {about}");
        let trunk = &report.trunks[*tail];
        assert_eq!(trunk[0].1 + trunk[0].2, report.centre2(about) - 1, "{tail} about {about}");
    }
}

#[test]
fn local_pairs_are_mirrored_about_their_tails() {
    for name in ["XLEFT", "XRIGHT"] {
        let report = Report::read(&built(&name.to_lowercase(), name), name);
        check_local(&report, &[("SP0", "SN0", "T0", "TAIL0"), ("SP1", "SN1", "T1", "TAIL1")]);
        // the loads stay mirrored about the cell's axis
        assert_eq!(report.centre2("RP") + report.centre2("RN"), 2 * report.width);
        // neither pair is centred on the cell's axis
        assert_ne!(report.centre2("T0"), report.width);
    }
}

#[test]
fn local_pair_about_a_device_outside_it_is_unsat() {
    let text = refused("localout", "LOCALOUT");
    assert!(text.contains("unsat") && text.contains("'local mirror symmetry'"), "{text}");
}

#[test]
fn local_pair_that_is_no_mirror_is_refused() {
    let text = refused("localbad", "LOCALBAD");
    assert!(text.contains("SN1 is not the mirror of SP1"), "{text}");
}

#[test]
fn local_pair_about_an_unknown_device_is_refused() {
    let text = refused_after("xleft", "XLEFT", |t| t.replace("about = \"T1\"", "about = \"T9\""));
    assert!(text.contains("unknown device T9"), "{text}");
}

#[test]
fn garbled_local_entry_is_refused() {
    let text = refused_after("xleft", "XLEFT", |t| t.replace("about = \"T1\"", "around = \"T1\""));
    assert!(text.contains("unknown field `around`"), "{text}");
}

// crossed pair

/// The promises of a crossed pair at the cell's axis; returns the net on the Metal2 bridge.
fn check_crossing(report: &Report, a: &str, b: &str) -> String {
    let w = report.width;
    assert_eq!(w % 2, 1, "a crossed pair at the axis needs an odd width");
    check_crossing_at(report, a, b, (w - 1) / 2)
}

/// The column where the net on the upper track jogs.
fn jog_column(report: &Report, a: &str, b: &str) -> i64 {
    let (ta, tb) = (&report.trunks[a], &report.trunks[b]);
    if ta[0].0 > ta[1].0 { ta[0].2 } else { tb[0].2 }
}

fn check_crossing_at(report: &Report, a: &str, b: &str, axis: i64) -> String {
    let (ta, tb) = (&report.trunks[a], &report.trunks[b]);
    assert!(ta.len() == 2 && tb.len() == 2, "{ta:?} {tb:?}");
    assert_eq!(ta[0].0, tb[1].0);
    assert_eq!(ta[1].0, tb[0].0);
    assert!((ta[0].0 - ta[1].0).abs() >= 2, "tracks {} and {} are less than 2 apart", ta[0].0, ta[1].0);
    assert_eq!(ta[0].1 + tb[1].2, 2 * axis);
    assert_eq!(ta[1].2 + tb[0].1, 2 * axis);
    let (low, high, lower, upper) = if ta[0].0 < ta[1].0 { (a, b, ta[0].0, ta[1].0) } else { (b, a, tb[0].0, tb[1].0) };
    let (tl, th) = (&report.trunks[low], &report.trunks[high]);
    assert_eq!((tl[0].2, tl[1].1), (axis - 1, axis + 1), "{low} bridges from axis-1 to axis+1");
    assert_eq!((th[0].2, th[1].1), (axis, axis), "{high} jogs at the axis");
    for (net, segments) in &report.trunks {
        if net == a || net == b {
            continue;
        }
        for &(track, lo, hi) in segments {
            assert!(track <= lower || track >= upper || hi < axis || lo > axis, "{net} runs through the crossover");
        }
    }
    low.to_string()
}

/// A drain column lies on its net's segment on the drain's own side of the axis.
fn check_sides(report: &Report, net: &str, switches: &[&str]) {
    let axis = (report.width - 1) / 2;
    let trunk = &report.trunks[net];
    for s in switches {
        let c = report.drain(s);
        let segment = if c < axis { trunk[0] } else { trunk[1] };
        assert!(segment.1 <= c && c <= segment.2, "{s} drain at {c} off {net} {trunk:?}");
    }
}

/// The jog and the two bridge vias drawn at the axis.
fn check_crossover_shapes(out: &Path, name: &str, report: &Report, low: &str) {
    check_crossover_shapes_at(out, name, report, low, (report.width - 1) / 2);
}

fn check_crossover_shapes_at(out: &Path, name: &str, report: &Report, low: &str, axis: i64) {
    let gds = out.join(format!("gds/{name}.gds"));
    let t = &report.trunks[low];
    let rise = (t[1].0 - t[0].0) as i32 * PITCH;
    let jog = rects(&gds, METAL1).into_iter().any(|r| (r.0 + r.2) / 2 == column_x(axis) && r.3 - r.1 == rise + 210);
    assert!(jog, "{name}: no Metal1 jog at the axis");
    let vias = rects(&gds, VIA1);
    let at = |column: i64| vias.iter().filter(|v| (v.0 + v.2) / 2 == column_x(column)).map(|v| (v.1 + v.3) / 2).collect::<Vec<_>>();
    let bridged = at(axis - 1).iter().any(|y0| at(axis + 1).contains(&(y0 + rise)));
    assert!(bridged, "{name}: no Via1 pair rising {rise} nm from axis-1 to axis+1");
}

#[test]
fn crossed_nets_swap_tracks_at_the_axis() {
    let mut bridged = Vec::new();
    for name in ["XLEFT", "XRIGHT", "XWIDE"] {
        let out = built(&name.to_lowercase(), name);
        let report = Report::read(&out, name);
        assert!(report.tracks <= 3, "{name}: {} tracks", report.tracks);
        let low = check_crossing(&report, "SUMP", "SUMN");
        check_sides(&report, "SUMP", &["SP0", "SP1"]);
        check_sides(&report, "SUMN", &["SN0", "SN1"]);
        check_crossover_shapes(&out, name, &report, &low);
        bridged.push(low);
    }
    bridged.sort();
    bridged.dedup();
    assert_eq!(bridged, ["SUMN", "SUMP"], "each net should take the Metal2 bridge in some case");
}

#[test]
fn crossed_segments_follow_the_outer_terminals() {
    let length = |s: Segment| s.2 - s.1;
    let left = Report::read(&built("xleft", "XLEFT"), "XLEFT");
    let sump = &left.trunks["SUMP"];
    assert!(length(sump[0]) > length(sump[1]), "XLEFT: SUMP {sump:?}");
    let right = Report::read(&built("xright", "XRIGHT"), "XRIGHT");
    let sump = &right.trunks["SUMP"];
    assert!(length(sump[0]) < length(sump[1]), "XRIGHT: SUMP {sump:?}");
}

#[test]
fn crossed_pair_swaps_at_the_centre_of_its_span() {
    // two restoring stages on one side: at the cell's axis the pair would need empty columns
    let out = built("cout_span", "COUTSPAN");
    let report = Report::read(&out, "COUTSPAN");
    let axis = jog_column(&report, "SP", "SN");
    assert!(axis < (report.width - 1) / 2 - 10, "crossing at {axis} of {} sites", report.width);
    let low = check_crossing_at(&report, "SP", "SN", axis);
    check_crossover_shapes_at(&out, "COUTSPAN", &report, &low, axis);
    for net in ["SP", "SN"] {
        let trunk = &report.trunks[net];
        let (first, last) = (report.devices["SP0"], report.devices["RB"]);
        assert!(trunk[0].1 >= first.0 && trunk[1].2 < last.0 + last.1, "{net} {trunk:?}");
    }
}

#[test]
fn crossed_pair_at_the_axis_takes_empty_columns() {
    let span = Report::read(&built("cout_span", "COUTSPAN"), "COUTSPAN");
    let axis = built_after("cout_span", "COUTSPAN", |t| t.replace("crossed_at = \"span\"\n", ""));
    check_crossing(&axis, "SP", "SN");
    assert!(axis.width >= span.width + 30, "{} sites at the axis against {} at the span", axis.width, span.width);
}

/// Nets with a trunk segment between the crossed pair's tracks within the pair's span.
fn nets_between(report: &Report, a: &str, b: &str) -> Vec<String> {
    let (ta, tb) = (&report.trunks[a], &report.trunks[b]);
    let (lower, upper) = (ta[0].0.min(ta[1].0), ta[0].0.max(ta[1].0));
    let (lo, hi) = (ta[0].1.min(tb[0].1), ta[1].2.max(tb[1].2));
    let mut found: Vec<String> = report
        .trunks
        .iter()
        .filter(|(net, segments)| {
            *net != a && *net != b && segments.iter().any(|&(track, l, h)| track > lower && track < upper && h >= lo && l <= hi)
        })
        .map(|(net, _)| net.clone())
        .collect();
    found.sort();
    found
}

#[test]
fn only_the_listed_nets_run_between_the_crossed_pair() {
    // with the legs' surroundings matched, the solver leaves one tail between the pair
    let free = Report::read(&built("cout_span", "COUTSPAN"), "COUTSPAN");
    assert_eq!(nets_between(&free, "SP", "SN"), ["TAIL3"]);

    let tails = "crossed_at = \"span\"\ncrossed_between = [\"TAIL0\", \"TAIL1\", \"TAIL2\", \"TAIL3\"]";
    let listed = built_after("cout_span", "COUTSPAN", |t| t.replace("crossed_at = \"span\"", tails));
    let between = nets_between(&listed, "SP", "SN");
    assert!(between.iter().all(|n| n.starts_with("TAIL") && n != "TAIL4"), "{between:?}");

    // the two tails between can go nowhere else in four tracks
    let text = refused_after("cout_span", "COUTSPAN", |t| t.replace("crossed_at = \"span\"", "crossed_at = \"span\"\ncrossed_between = []"));
    assert!(text.contains("unsat after constraint group 'nets between the crossed pair'"), "{text}");
}

#[test]
fn crossed_between_with_unknown_or_crossed_net_is_refused() {
    for (net, words) in [("TAIL9", "unknown net TAIL9"), ("SP", "the crossed net SP")] {
        let text = refused_after("cout_span", "COUTSPAN", |t| t.replace("crossed_at = \"span\"", &format!("crossed_at = \"span\"\ncrossed_between = [\"{net}\"]")));
        assert!(text.contains(words), "{text}");
    }
    let text = refused_after("xleft", "XLEFT", |t| t.replace("crossed = [[\"SUMP\", \"SUMN\"]]", "crossed_between = [\"TAIL0\"]"));
    assert!(text.contains("without a crossed pair"), "{text}");
}

#[test]
fn garbled_crossing_place_is_refused() {
    let text = refused_after("cout_span", "COUTSPAN", |t| t.replace("crossed_at = \"span\"", "crossed_at = \"middle\""));
    assert!(text.contains("middle"), "{text}");
}

#[test]
fn crossed_pair_in_a_two_track_channel_is_refused() {
    // on the 17-track row, 2.46 um switches leave two tracks and 2.45 um switches three
    let text = refused_on("xtall", "XTALL", THREE_TRACKS);
    assert!(text.contains("need tracks 2 apart; the channel has 2 tracks"), "{text}");
    let report = Report::read(&built_on("xwide", "XWIDE", THREE_TRACKS), "XWIDE");
    assert_eq!(report.tracks, 3);
}

#[test]
fn crossed_net_without_a_trunk_is_refused() {
    let text = refused("xnotrunk", "XNOTRUNK");
    assert!(text.contains("crossed net AP0 has no trunk"), "{text}");
}

#[test]
fn second_crossed_pair_is_refused() {
    let text = refused_after("xleft", "XLEFT", |t| t.replace("crossed = [[\"SUMP\", \"SUMN\"]]", "crossed = [[\"SUMP\", \"SUMN\"], [\"TAIL0\", \"TAIL1\"]]"));
    assert!(text.contains("only one crossed net pair"), "{text}");
}

#[test]
fn crossed_net_also_mirrored_on_one_track_is_refused() {
    let text = refused_after("xleft", "XLEFT", |t| t.replace("[\"AP1\", \"AN1\"]]", "[\"AP1\", \"AN1\"], [\"SUMP\", \"SUMN\"]]"));
    assert!(text.contains("crossed net SUMP is also mirrored"), "{text}");
}

// trunk bounds

#[test]
fn bound_keeps_trunks_within_its_devices() {
    let report = Report::read(&built("xleft", "XLEFT"), "XLEFT");
    let members = ["SP0", "SN0", "SP1", "SN1"];
    let least = members.iter().map(|d| report.devices[*d].0).min().unwrap();
    let greatest = members.iter().map(|d| report.devices[*d].0 + report.devices[*d].1 - 1).max().unwrap();
    for net in ["SUMP", "SUMN"] {
        for &(_, lo, hi) in &report.trunks[net] {
            assert!(least <= lo && hi <= greatest, "{net} {lo}..{hi} outside {least}..{greatest}");
        }
    }
}

#[test]
fn bound_leaving_out_a_drain_is_unsat() {
    let text = refused("boundout", "BOUNDOUT");
    assert!(text.contains("unsat") && text.contains("'trunk bound of SUMP, SUMN'"), "{text}");
}

#[test]
fn bound_with_unknown_names_is_refused() {
    let text = refused("boundname", "BOUNDNAME");
    assert!(text.contains("bound names unknown device SX1"), "{text}");
    let text = refused_after("xleft", "XLEFT", |t| t.replace("nets = [\"SUMP\", \"SUMN\"]", "nets = [\"SUMP\", \"SUMQ\"]"));
    assert!(text.contains("bound names unknown net SUMQ"), "{text}");
}

#[test]
fn garbled_bound_is_refused() {
    let text = refused_after("xleft", "XLEFT", |t| t.replace("devices = [\"SP0\"", "device = [\"SP0\""));
    assert!(text.contains("unknown field `device`"), "{text}");
}

// three summing pairs

#[test]
fn three_crossed_pairs_fit_three_tracks() {
    // The crossover needs the middle track free at the axis, so the middle pair's
    // tail may not span it: the solver moves that pair off the axis and pays in width.
    let report = Report::read(&built_on("sum3", "SUM3", THREE_TRACKS), "SUM3");
    assert_eq!(report.tracks, 3);
    check_crossing(&report, "SUMP", "SUMN");
    check_sides(&report, "SUMP", &["SP0", "SP1", "SP2"]);
    check_sides(&report, "SUMN", &["SN0", "SN1", "SN2"]);
    check_local(&report, &[("SP0", "SN0", "T0", "TAIL0"), ("SP1", "SN1", "T1", "TAIL1"), ("SP2", "SN2", "T2", "TAIL2")]);
}

#[test]
fn three_pairs_about_the_cell_axis_need_a_fourth_track() {
    let text = refused_on("sum3_pairs", "SUM3PAIRS", THREE_TRACKS);
    assert!(text.contains("unsat"), "{text}");
    let report = Report::read(&built("sum3_pairs", "SUM3PAIRS"), "SUM3PAIRS");
    assert_eq!(report.tracks, 4);
}

#[test]
fn three_pairs_about_the_cell_axis_take_a_fourth_track_where_crossed_pairs_take_three() {
    // 1 um tails leave a six-track channel, so both forms can be built and compared
    let crossed = Report::read(&built("sum3_low", "SUM3L"), "SUM3L");
    assert_eq!(crossed.tracks, 3);
    check_crossing(&crossed, "SUMP", "SUMN");
    check_local(&crossed, &[("SP0", "SN0", "T0", "TAIL0"), ("SP1", "SN1", "T1", "TAIL1"), ("SP2", "SN2", "T2", "TAIL2")]);
    let pairs = Report::read(&built("sum3_low_pairs", "SUM3LPAIRS"), "SUM3LPAIRS");
    assert_eq!(pairs.tracks, 4);
}

#[test]
fn chained_stages_are_mirrored_each_about_its_own_tail() {
    // the first stage's outputs drive the second stage's gates, so they are
    // swapped in that pair's mirror image without being mirrored about the axis
    let report = Report::read(&built("chain", "CHAIN2"), "CHAIN2");
    check_local(&report, &[("SP1", "SN1", "T1", "TAIL1"), ("SN2", "SP2", "T2", "TAIL2")]);
    for (a, b, about) in [("R1N", "R1P", "T1"), ("R2P", "R2N", "T2")] {
        assert_eq!(report.centre2(a) + report.centre2(b), 2 * report.centre2(about), "{a} {b} about {about}");
    }
    assert!(report.trunks.contains_key("MN") && report.trunks.contains_key("MP"));
}

#[test]
fn local_net_also_mirrored_or_centred_is_refused() {
    let text = refused_after("chain", "CHAIN2", |t| t.replace("nets = [[\"AP\", \"AN\"]]", "nets = [[\"AP\", \"AN\"], [\"MN\", \"MP\"]]"));
    assert!(text.contains("net MN of pair SP1 SN1 is also mirrored or centred"), "{text}");
    let text = refused_after("chain", "CHAIN2", |t| t.replace("nets = [[\"AP\", \"AN\"]]", "nets = [[\"AP\", \"AN\"]]\ncentred_nets = [\"MN\"]"));
    assert!(text.contains("net MN of pair SP1 SN1 is also mirrored or centred"), "{text}");
    let text = refused_after("chain", "CHAIN2", |t| t.replace("centred_nets = [\"TAIL2\"]", "centred_nets = [\"TAIL2\", \"MN\"]"));
    assert!(text.contains("net MN of pair SP1 SN1 is also mirrored or centred"), "{text}");
}

#[test]
fn local_pair_swapping_an_unknown_net_is_refused() {
    let text = refused_after("chain", "CHAIN2", |t| t.replacen("nets = [[\"MN\", \"MP\"]] }", "nets = [[\"MN\", \"MQ\"]] }", 1));
    assert!(text.contains("swaps unknown net MQ"), "{text}");
}

#[test]
fn cout_input_pairs_and_first_stage_fit_the_channel() {
    // three crossed pairs with a restoring stage beside them need a fourth track:
    // the crossover keeps the middle track free at the axis
    let report = Report::read(&built("cout_stage", "COUTSTAGE"), "COUTSTAGE");
    assert!(report.tracks <= 4, "{} tracks", report.tracks);
    check_crossing(&report, "SP", "SN");
    check_sides(&report, "SN", &["SP0", "SP1", "SP2"]);
    check_sides(&report, "SP", &["SN0", "SN1", "SN2"]);
    check_local(
        &report,
        &[("SP0", "SN0", "T0", "TAIL0"), ("SP1", "SN1", "T1", "TAIL1"), ("SP2", "SN2", "T2", "TAIL2"), ("RA", "RB", "T3", "TAIL3")],
    );
    refused_on("cout_stage", "COUTSTAGE", THREE_TRACKS);
}

// the legs' surroundings

/// Columns over which two trunk segments lie on neighbouring tracks.
fn beside(a: &Segment, b: &Segment) -> i64 {
    if (a.0 - b.0).abs() == 1 { (a.2.min(b.2) - a.1.max(b.1) + 1).max(0) } else { 0 }
}

/// Columns of other nets' trunks beside the trunk of `net`, leaving out its partner.
fn surroundings(report: &Report, net: &str, partner: &str) -> i64 {
    let others = report.trunks.iter().filter(|(n, _)| *n != net && *n != partner).flat_map(|(_, s)| s.iter());
    others.map(|o| report.trunks[net].iter().map(|s| beside(s, o)).sum::<i64>()).sum()
}

/// Columns spanned by a net's trunk, over all its segments.
fn trunk_length(report: &Report, net: &str) -> i64 {
    report.trunks[net].iter().map(|s| s.2 - s.1).sum()
}

#[test]
fn surroundings_count_columns_on_neighbouring_tracks_only() {
    let mut report = Report { width: 20, tracks: 4, devices: BTreeMap::new(), trunks: BTreeMap::new() };
    report.trunks.insert("A".into(), vec![(1, 0, 9)]);
    report.trunks.insert("B".into(), vec![(3, 0, 9)]);
    report.trunks.insert("N".into(), vec![(0, 5, 14)]);
    report.trunks.insert("M".into(), vec![(2, 8, 19)]);
    report.trunks.insert("F".into(), vec![(3, 12, 19)]);
    // A: N over 5..9 and M over 8..9; B: M over 8..9, F on its own track
    assert_eq!((surroundings(&report, "A", "B"), surroundings(&report, "B", "A")), (7, 2));
    assert_eq!(trunk_length(&report, "M"), 11);
}

#[test]
fn crossed_legs_have_equal_columns_of_trunks_beside_them() {
    // Built without the rule (the binary of 292b2b0), COUTSTAGE gave SP 87 and SN 83 columns,
    // COUTSPAN 79 and 105, and SUM3 54 and 53.
    for (folder, name, a, b) in [("cout_stage", "COUTSTAGE", "SP", "SN"), ("cout_span", "COUTSPAN", "SP", "SN"), ("sum3", "SUM3", "SUMP", "SUMN")] {
        let report = Report::read(&built(folder, name), name);
        let (sa, sb) = (surroundings(&report, a, b), surroundings(&report, b, a));
        assert_eq!(sa, sb, "{name}: {a} {sa} columns beside it, {b} {sb}");
        assert!(sa > 0, "{name}: nothing beside the legs");
    }
}

#[test]
fn local_net_pairs_are_twins() {
    // Built without the rule (the binary of 292b2b0), CHAIN2's MN spanned 40 columns with 37
    // beside it and MP 46 with 45, and MIRROR's D 25 with 26 and Y 8 with 9.
    for (folder, name, a, b) in [("chain", "CHAIN2", "MN", "MP"), ("matched", "MIRROR", "D", "Y"), ("cout_span", "COUTSPAN", "QN", "QP")] {
        let report = Report::read(&built(folder, name), name);
        assert_eq!(trunk_length(&report, a), trunk_length(&report, b), "{name}: {a} {:?} {b} {:?}", report.trunks[a], report.trunks[b]);
        assert_eq!(surroundings(&report, a, b), surroundings(&report, b, a), "{name}: {a} and {b}");
    }
}

/// The gate and drain nets of each transistor of a case's description.
fn gate_drains(folder: &str, name: &str) -> Vec<(String, String, String)> {
    let text = std::fs::read_to_string(Path::new("tests/cases").join(folder).join(format!("{name}.toml"))).unwrap();
    let desc: toml::Value = toml::from_str(&text).unwrap();
    let field = |d: &toml::Value, k: &str| d.get(k).and_then(|v| v.as_str()).map(str::to_string);
    desc["device"]
        .as_array()
        .unwrap()
        .iter()
        .filter_map(|d| Some((field(d, "name")?, field(d, "g")?, field(d, "d")?)))
        .collect()
}

#[test]
fn no_trunk_runs_beside_the_trunk_that_drives_its_gate() {
    // Built without the rule (the binary of 292b2b0): PCROSS ran Z beside X, the gate of P;
    // TWO ran Y beside A, the gate of N1; COUTSTAGE QP beside SN, the gate of RB; COUTSPAN CP
    // beside QN, the gate of RD.
    for (folder, name) in [("pmos", "PCROSS"), ("ports", "TWO"), ("cout_stage", "COUTSTAGE"), ("cout_span", "COUTSPAN")] {
        let report = Report::read(&built(folder, name), name);
        let mut checked = 0;
        for (device, gate, drain) in gate_drains(folder, name) {
            let (Some(g), Some(d)) = (report.trunks.get(&gate), report.trunks.get(&drain)) else { continue };
            if gate == drain {
                continue;
            }
            checked += 1;
            for s in d {
                for o in g {
                    let near = (s.0 - o.0).abs() == 1 && s.1 <= o.2 + 1 && o.1 <= s.2 + 1;
                    assert!(!near, "{name}: {drain} {s:?} beside {gate} {o:?}, the gate of {device}");
                }
            }
        }
        assert!(checked > 0, "{name}: no device with trunks on both gate and drain");
    }
}

// report

#[test]
fn report_lists_every_trunk() {
    let out = scratch("dly1");
    let output = build_with(&out, Path::new("cells"), "DLY1", None);
    assert!(output.status.success(), "{}", stderr(&output));
    let text = std::fs::read_to_string(out.join("report/DLY1.txt")).unwrap();
    for line in ["width_sites 41", "tracks 2", "trunk TAIL track 1 3..37", "trunk YN track 0 1..5", "trunk YP track 0 35..39"] {
        assert!(text.lines().any(|l| l == line), "no line '{line}' in\n{text}");
    }
    assert_eq!(std::fs::read_to_string(out.join("lef/DLY1.lef")).unwrap(), std::fs::read_to_string("lef/DLY1.lef").unwrap());
}

// PMOS in the NWell band

const ACTIV: i16 = 1;

/// The PMOS active of a written cell: the Activ that is neither tap strip nor below the NWell.
fn pmos_actives(gds: &Path) -> Vec<(i32, i32, i32, i32)> {
    rects(gds, ACTIV).into_iter().filter(|r| r.1 > 4620 && r.3 < 7400).collect()
}

/// Horizontal Metal1 trunks whose columns overlap those of a device.
fn trunks_over(gds: &Path, report: &Report, device: &str) -> Vec<(i32, i32, i32, i32)> {
    let (x, sites) = report.devices[device];
    let (left, right) = (x as i32 * SITE, (x + sites) as i32 * SITE);
    rects(gds, METAL1).into_iter().filter(|r| r.3 - r.1 == 210 && r.2 - r.0 > 210 && r.0 < right && r.2 > left && r.1 > 2000).collect()
}

#[test]
fn lone_pmos_sits_under_the_ntap_strip_with_its_gate_row_below() {
    let out = built("pmos", "PLONE");
    let gds = out.join("gds/PLONE.gds");
    // pSD band top 7.38 um less pSD_i, the gate's own pSD enclosure
    assert_eq!(pmos_actives(&gds), vec![(pmos_actives(&gds)[0].0, 6080, pmos_actives(&gds)[0].2, 7080)]);
    let vias: Vec<_> = rects(&gds, VIA1).into_iter().filter(|v| v.1 > 4620).collect();
    let below: Vec<_> = vias.iter().filter(|v| v.3 < 6080).collect();
    assert_eq!(below.len(), 1, "one gate via below the active expected, found {vias:?}");
    assert_eq!(vias.len(), 2, "a gate via and a drain via expected, found {vias:?}");
    for v in &vias {
        let x = (v.0 + v.2) / 2;
        assert_eq!((x - SITE / 2) % SITE, 0, "via at {x} nm is off the Metal2 tracks");
    }
    // the two source columns run up to the VDD rail
    let sources = rects(&gds, METAL1).into_iter().filter(|r| r.3 == 7560 && r.1 > 6000).count();
    assert_eq!(sources, 2);
    let report = Report::read(&out, "PLONE");
    assert!(report.trunks.contains_key("A") && report.trunks.contains_key("Y"), "{:?}", report.trunks.keys());
}

#[test]
fn a_pin_that_the_router_places_hangs_where_its_patch_clears_the_bias_line() {
    // With no NMOS the channel starts at 2.1 um, where a patch drawn down from the trunk would
    // come within Mn_b of the bias line, so A's trunk takes the track at 2.52 um.
    let out = built("pmos", "PLONE");
    let text = std::fs::read_to_string(out.join("report/PLONE.txt")).unwrap();
    assert!(text.lines().any(|l| l == "channel_tracks 12"), "{text}");
    assert!(text.lines().any(|l| l == "trunk A track 1 1..2"), "{text}");
    assert!(text.lines().any(|l| l.starts_with("access A ") && l.contains(" y 2.520 ")), "{text}");
}

#[test]
fn pmos_stands_in_the_resistor_band_between_its_loads() {
    let out = built("pmos", "PBESIDE");
    let report = Report::read(&out, "PBESIDE");
    let (rx, p, ry) = (report.devices["RX"], report.devices["P"], report.devices["RY"]);
    assert!(rx.0 + rx.1 <= p.0 && p.0 + p.1 <= ry.0, "RX {rx:?}, P {p:?}, RY {ry:?}");
    assert_eq!(pmos_actives(&out.join("gds/PBESIDE.gds")).len(), 1);
}

#[test]
fn trunks_under_a_pmos_clear_its_gate_row() {
    let out = built("pmos", "PCROSS");
    let gds = out.join("gds/PCROSS.gds");
    let report = Report::read(&out, "PCROSS");
    let gate_via = rects(&gds, VIA1).into_iter().filter(|v| v.3 < 6080).max_by_key(|v| v.1).unwrap();
    // the gate bar's pad reaches 0.105 um below its via's centre
    let bar_bottom = (gate_via.1 + gate_via.3) / 2 - 105;
    let under: Vec<_> = trunks_over(&gds, &report, "P").into_iter().filter(|t| t.1 < bar_bottom).collect();
    assert!(under.len() >= 2, "X and Z both reach P: {under:?}");
    for t in &under {
        assert!(t.3 + 180 <= bar_bottom, "trunk {t:?} within M1_b of the gate bar at {bar_bottom}");
    }
}

#[test]
fn pmos_that_leaves_one_track_under_it_is_unsat() {
    let message = refused_after("pmos", "PCROSS", |t| t.replace("type = \"pmos\"\nw = 1.0", "type = \"pmos\"\nw = 2.0"));
    assert!(message.contains("unsat"), "{message}");
}

#[test]
fn pmos_wider_than_the_nwell_band_is_refused() {
    let message = refused_after("pmos", "PLONE", |t| t.replace("w = 1.0", "w = 2.2"));
    assert!(message.contains("does not fit in the NWell band"), "{message}");
}

#[test]
fn pmos_gate_on_a_rail_is_refused() {
    let message = refused_after("pmos", "PLONE", |t| t.replace("g = \"A\"", "g = \"VSS\""));
    assert!(message.contains("a PMOS terminal on VSS"), "{message}");
}

#[test]
fn port_on_a_pmos_gate_reaches_the_nmos_gate_from_inside() {
    let out = built("pmos", "INV2");
    let report = Report::read(&out, "INV2");
    for net in ["A", "MID", "Y"] {
        assert!(report.trunks.contains_key(net), "{net} has no trunk: {:?}", report.trunks.keys());
    }
    // no pin strip down from N1's gate: A's only pin hangs from its trunk
    let labels = labels(&out.join("gds/INV2.gds"));
    assert_eq!(labels.iter().filter(|l| *l == "A").count(), 1, "{labels:?}");
    // the gate leads of N1 and N2 and the gate vias of P1 and P2
    let (n1, _) = report.devices["N1"];
    let a = &report.trunks["A"][0];
    assert!(a.1 <= n1 + 2 && n1 + 2 <= a.2 || a.1 <= n1 + 3 && n1 + 3 <= a.2, "A {a:?} misses N1's gate at {n1}");
}

#[test]
fn narrow_devices_keep_a_via_endcap_on_their_strips() {
    for w in ["0.5", "0.4", "0.3"] {
        let (output, out) = edited_into("pmos", "INV2", |t| t.replace("w = 0.74", &format!("w = {w}")).replace("w = 1.0", &format!("w = {w}")));
        assert!(output.status.success(), "{}", stderr(&output));
        endcaps_held(&out.join("gds/INV2.gds"));
    }
}

#[test]
fn spurs_of_narrow_nmos_clear_the_bias_line() {
    let (output, out) = edited_into("pmos", "INV2", |t| t.replace("w = 0.74", "w = 0.3"));
    assert!(output.status.success(), "{}", stderr(&output));
    // bias line top 1.41 um and Mn_b 0.21 um
    for m in rects(&out.join("gds/INV2.gds"), METAL2).into_iter().filter(|m| m.1 > 1410) {
        assert!(m.1 >= 1620, "Metal2 {m:?} within Mn_b of the bias line");
    }
}

fn endcaps_held(gds: &Path) {
    let metal = rects(gds, METAL1);
    for v in rects(gds, VIA1) {
        // V1_c1 on two opposite sides
        let held = metal.iter().any(|m| {
            let (left, right, below, above) = (v.0 - m.0, m.2 - v.2, v.1 - m.1, m.3 - v.3);
            let inside = left >= 0 && right >= 0 && below >= 0 && above >= 0;
            let endcap = (left >= 50 && right >= 50) || (below >= 50 && above >= 50);
            inside && endcap
        });
        assert!(held, "via {v:?} has no Metal1 with its endcap");
    }
}

// ports with more than one terminal

const PIN: i16 = 2;
const TEXT: i16 = 25;

/// The pin labels of a written cell, each of which must have its twin on the text layer.
fn labels(gds: &Path) -> Vec<String> {
    let library = gds21::GdsLibrary::load(gds).unwrap();
    let on = |texttype: i16| {
        let mut found: Vec<(String, i16, i32, i32)> = library.structs[0]
            .elems
            .iter()
            .filter_map(|e| if let gds21::GdsElement::GdsTextElem(t) = e { Some(t) } else { None })
            .filter(|t| t.texttype == texttype)
            .map(|t| (t.string.clone(), t.layer, t.xy.x, t.xy.y))
            .collect();
        found.sort();
        found
    };
    let pins = on(PIN);
    assert_eq!(pins, on(TEXT), "pin and text labels differ");
    pins.into_iter().map(|(name, ..)| name).collect()
}

#[test]
fn port_on_two_nmos_gates_is_one_trunk() {
    let out = built("ports", "TWO");
    let report = Report::read(&out, "TWO");
    let a = &report.trunks["A"];
    assert_eq!(a.len(), 1);
    // both gates, each the middle of its single finger
    for device in ["N1", "N2"] {
        let (x, sites) = report.devices[device];
        assert!(a[0].1 < x + sites && a[0].2 >= x, "A {a:?} misses {device} at {x}");
    }
    assert_eq!(labels(&out.join("gds/TWO.gds")).iter().filter(|l| *l == "A").count(), 1);
}

#[test]
fn output_port_on_an_nmos_gate_joins_its_drains() {
    let out = built("ports", "KEEP2");
    let report = Report::read(&out, "KEEP2");
    let y = &report.trunks["Y"][0];
    for device in ["N1", "N2", "P1"] {
        let (x, sites) = report.devices[device];
        assert!(y.1 < x + sites && y.2 >= x, "Y {y:?} misses {device} at {x}");
    }
    assert_eq!(labels(&out.join("gds/KEEP2.gds")).iter().filter(|l| *l == "Y").count(), 1);
}

#[test]
fn mirror_pair_whose_gate_ports_are_reached_unlike_is_refused() {
    let message = refused("ports", "ASYM");
    assert!(message.contains("SN cannot be drawn as the mirror of SP: port AN is reached from the channel and AP has a pin"), "{message}");
}

#[test]
fn fingers_narrower_than_a_contact_and_its_enclosure_are_refused() {
    // Cnt_a 0.16 um and Cnt_c 0.07 um each side: 0.30 um
    let message = refused_after("pmos", "PLONE", |t| t.replace("w = 1.0", "w = 0.29"));
    assert!(message.contains("w 290 nm"), "{message}");
    let message = refused_after("pmos", "INV2", |t| t.replace("w = 0.74", "w = 0.29"));
    assert!(message.contains("w 290 nm"), "{message}");
    built_after("pmos", "INV2", |t| t.replace("w = 0.74", "w = 0.3").replace("w = 1.0", "w = 0.3"));
}

#[test]
fn four_tracks_pass_under_a_pmos_of_074_um_and_three_under_one_of_1_um() {
    let out = built("pmos", "UNDER4");
    let report = Report::read(&out, "UNDER4");
    let (x, sites) = report.devices["P"];
    let under: Vec<i64> = report.trunks.values().flatten().filter(|s| s.1 < x + sites && s.2 >= x).map(|s| s.0).collect();
    assert!(under.contains(&3), "no trunk on the fourth track under P: {under:?}");
    let message = refused_after("pmos", "UNDER4", |t| t.replace("w = 0.74", "w = 1.0"));
    assert!(message.contains("unsat"), "{message}");
}

// matched pairs

const GATPOLY: i16 = 5;

#[test]
fn a_matched_pair_stands_side_by_side_as_mirror_images() {
    let out = built("matched", "MIRROR");
    let report = Report::read(&out, "MIRROR");
    let (md, mc) = (report.devices["MD"], report.devices["MC"]);
    assert_eq!(md.0 + md.1, mc.0, "MC starts where MD ends: {md:?} {mc:?}");
    assert_eq!(md.1, mc.1);
    // the gates of the two mirror each other about the edge between them
    let edge = mc.0 as i32 * SITE;
    let within = |lo: i64, sites: i64| {
        let (x0, x1) = (lo as i32 * SITE, (lo + sites) as i32 * SITE);
        let mut found: Vec<(i32, i32, i32, i32)> =
            rects(&out.join("gds/MIRROR.gds"), GATPOLY).into_iter().filter(|r| r.0 >= x0 && r.2 <= x1 && r.1 > 4620).collect();
        found.sort();
        found
    };
    let mut mirrored: Vec<_> = within(md.0, md.1).into_iter().map(|r| (2 * edge - r.2, r.1, 2 * edge - r.0, r.3)).collect();
    mirrored.sort();
    assert!(!mirrored.is_empty());
    assert_eq!(mirrored, within(mc.0, mc.1));
}

#[test]
fn a_matched_pair_of_unlike_devices_or_apart_is_refused() {
    let text = refused_after("matched", "MIRROR", |t| t.replacen("fingers = 3\nd = \"Y\"", "fingers = 2\nd = \"Y\"", 1));
    assert!(text.contains("matched pair MD MC differs in type or size"), "{text}");
    let text = refused_after("matched", "MIRROR", |t| t.replace("matched = [[\"MD\", \"MC\"]]", "matched = [[\"MC\", \"MD\"]]"));
    assert!(text.contains("MD must follow MC in its band"), "{text}");
    let text = refused_after("matched", "MIRROR", |t| {
        t.replace("[[device]]\nname = \"MC\"", "[[device]]\nname = \"R\"\ntype = \"rppd\"\nw = 0.5\nl = 2.0\nsegments = 1\na = \"VDD\"\nb = \"Y\"\n\n[[device]]\nname = \"MC\"")
    });
    assert!(text.contains("MC must follow MD in its band, with no device between them"), "{text}");
    let text = refused_after("matched", "MIRROR", |t| t.replace("matched = [[\"MD\", \"MC\"]]", "matched = [[\"MD\", \"MX\"]]"));
    assert!(text.contains("names an unknown device"), "{text}");
    let text = refused_after("matched", "MIRROR", |t| {
        t.replace("matched = [[\"MD\", \"MC\"]]", "matched = [[\"SD\", \"SO\"]]")
    });
    assert!(text.contains("shares a device with another pair"), "{text}");
    let text = refused_after("matched", "MIRROR", |t| t.replace("matched = [[\"MD\", \"MC\"]]", "matched = [[\"MD\", \"MD\"]]"));
    assert!(text.contains("matched pair MD MD names one device twice"), "{text}");
}
