mod access;
mod cdl;
mod cell;
mod characterise;
mod devices;
mod error;
mod gds;
mod geom;
mod kitcdl;
mod layout;
mod lef;
mod liberty;
mod place;
mod route;
mod rules;
mod sense;
mod solver;
mod spice;
mod template;
mod wave;

use cell::{Desc, Kind};
use error::{io_error, Result};
use layout::Layout;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub fn write_file(path: &Path, bytes: &[u8]) -> Result<()> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| io_error(dir, e))?;
    }
    std::fs::write(path, bytes).map_err(|e| io_error(path, e))
}

struct Options {
    out: PathBuf,
    cells: PathBuf,
    template: PathBuf,
    names: Vec<String>,
    file: Option<PathBuf>,
    jobs: usize,
}

fn parse(args: &[String]) -> std::result::Result<Options, String> {
    let mut options = Options {
        out: PathBuf::from("build"),
        cells: PathBuf::from("cells"),
        template: PathBuf::from("tech/template.toml"),
        names: Vec::new(),
        file: None,
        jobs: 1,
    };
    let mut it = args.iter();
    while let Some(arg) = it.next() {
        let mut value = |flag: &str| it.next().cloned().ok_or(format!("{flag} needs a value"));
        match arg.as_str() {
            "--out" => options.out = PathBuf::from(value("--out")?),
            "--cells" => options.cells = PathBuf::from(value("--cells")?),
            "--template" => options.template = PathBuf::from(value("--template")?),
            "--file" => options.file = Some(PathBuf::from(value("--file")?)),
            "--jobs" => {
                let text = value("--jobs")?;
                options.jobs = text.parse().ok().filter(|n| *n > 0).ok_or(format!("--jobs takes a count of workers, not {text}"))?;
            }
            flag if flag.starts_with("--") => return Err(format!("unknown option {flag}")),
            name => options.names.push(name.to_string()),
        }
    }
    Ok(options)
}

const USAGE: &str = "usage:
  odlay build [--out DIR] [--cells DIR] [--template FILE] [CELL ...]
  odlay site-lef [--template FILE] [--file FILE]
  odlay sense [--cells DIR] [--out DIR] [CELL ...]
  odlay characterise [--cells DIR] [--out DIR] [--jobs N] [CELL ...]
  odlay kit-cdl [--cells DIR] [--out DIR] [--template FILE] [CELL ...]";

fn load(options: &Options) -> Result<(rules::Rules, template::Template)> {
    let kit = template::Template::read_kit(&options.template)?;
    let rules = rules::Rules::load(&rules::DeckFiles::locate(&kit)?)?;
    let template = template::Template::load(&options.template, &rules)?;
    Ok((rules, template))
}

fn descriptions(dir: &Path) -> Result<BTreeMap<String, Desc>> {
    let mut found = BTreeMap::new();
    let entries = std::fs::read_dir(dir).map_err(|e| io_error(dir, e))?;
    let mut paths: Vec<PathBuf> = entries.filter_map(|e| e.ok().map(|e| e.path())).collect();
    paths.sort();
    for path in paths.iter().filter(|p| p.extension().is_some_and(|e| e == "toml")) {
        let desc = Desc::load(path)?;
        found.insert(desc.name.clone(), desc);
    }
    Ok(found)
}

/// The named cells and what their slices reference, taps and fills first, slices last.
fn order(all: &BTreeMap<String, Desc>, names: &[String]) -> Result<Vec<String>> {
    let mut wanted: Vec<String> = if names.is_empty() { all.keys().cloned().collect() } else { names.to_vec() };
    let mut i = 0;
    while i < wanted.len() {
        let desc = all.get(&wanted[i]).ok_or_else(|| error::cell_error(&wanted[i], "has no description"))?;
        for row in &desc.rows {
            for cell in row {
                if !wanted.contains(cell) {
                    wanted.push(cell.clone());
                }
            }
        }
        i += 1;
    }
    let rank = |name: &String| match all[name].kind {
        Kind::Tap | Kind::Fill => 0,
        Kind::Cml => 1,
        Kind::Slice => 2,
    };
    wanted.sort_by_key(|n| (rank(n), n.clone()));
    Ok(wanted)
}

fn build(options: &Options) -> Result<()> {
    let (rules, template) = load(options)?;
    let all = descriptions(&options.cells)?;
    write_file(&options.out.join("lef/odlay_site.lef"), template.site_lef()?.as_bytes())?;
    let mut built: BTreeMap<String, Layout> = BTreeMap::new();
    for name in order(&all, &options.names)? {
        let desc = &all[&name];
        // Each cell is solved on a thread of its own, so it gets a fresh z3 context and its
        // layout does not depend on the cells built before it in the same run.
        let (layout, report) = std::thread::scope(|scope| {
            scope.spawn(|| cell::build(desc, &built, &rules, &template)).join().expect("the solver thread panicked")
        })?;
        let mut referenced: Vec<&Layout> = vec![&layout];
        for instance in &layout.instances {
            if !referenced.iter().any(|l| l.name == instance.cell) {
                referenced.push(&built[&instance.cell]);
            }
        }
        gds::write(&options.out.join("gds").join(format!("{name}.gds")), &referenced, &rules, &template)?;
        let lef = lef::cell(&layout, &template)?;
        write_file(&options.out.join("lef").join(format!("{name}.lef")), lef.as_bytes())?;
        let mut lines = format!("cell {name}\nwidth_sites {}\n", report.width_sites);
        if let Some(stats) = &report.stats {
            lines += &format!(
                "variables {}\nassertions {}\nchecks {}\nrlimit_used {}\nsolve_seconds {:.3}\ntracks {}\nwire_columns {}\n",
                stats.variables, stats.assertions, stats.checks, stats.rlimit_used, stats.seconds, report.tracks, report.wire
            );
        }
        if report.stats.is_some() {
            lines += &format!("channel_tracks {}\n", report.channel_tracks);
        }
        for line in report.devices.iter().chain(&report.trunks).chain(&report.access) {
            lines += &format!("{line}\n");
        }
        write_file(&options.out.join("report").join(format!("{name}.txt")), lines.as_bytes())?;
        println!("{name}: {} sites", report.width_sites);
        built.insert(name, layout);
    }
    Ok(())
}

fn site_lef(options: &Options) -> Result<()> {
    let (_, template) = load(options)?;
    let text = template.site_lef()?;
    let file = options.file.clone().unwrap_or_else(|| PathBuf::from("lef/odlay_site.lef"));
    write_file(&file, text.as_bytes())
}

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let Some((command, rest)) = args.split_first() else {
        eprintln!("{USAGE}");
        std::process::exit(2);
    };
    let options = match parse(rest) {
        Ok(o) => o,
        Err(e) => {
            eprintln!("odlay: {e}\n{USAGE}");
            std::process::exit(2);
        }
    };
    let result = match command.as_str() {
        "build" => build(&options),
        "site-lef" => site_lef(&options),
        "sense" => sense::run(&options.cells, &options.out, &options.names),
        "kit-cdl" => load(&options).and_then(|(rules, _)| kitcdl::run(&options.cells, &options.out, &options.names, &rules)),
        "characterise" => characterise::run(&characterise::Options { cells: &options.cells, out: &options.out, names: &options.names, jobs: options.jobs }),
        _ => {
            eprintln!("{USAGE}");
            std::process::exit(2);
        }
    };
    if let Err(e) = result {
        eprintln!("odlay: {e}");
        std::process::exit(1);
    }
}
