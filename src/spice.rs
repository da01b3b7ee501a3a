use crate::error::{io_error, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

pub const KIT: &str = "ihp-sg13g2";

/// Process, supply and temperature of one simulation corner.
#[derive(Clone, Copy, Debug)]
pub struct Corner {
    pub name: &'static str,
    pub mos: &'static str,
    pub res: &'static str,
    pub vdd: f64,
    pub temp: f64,
}

pub const TT: Corner = Corner { name: "tt", mos: "mos_tt", res: "res_typ", vdd: 1.2, temp: 25.0 };
pub const SS: Corner = Corner { name: "ss", mos: "mos_ss", res: "res_wcs", vdd: 1.08, temp: 125.0 };

impl Corner {
    /// The name of the corner with its supply and temperature, as the kit names its libraries:
    /// tt_1p20V_25C.
    pub fn label(&self) -> String {
        format!("{}_{}V_{}C", self.name, format!("{:.2}", self.vdd).replace('.', "p"), self.temp)
    }
}

/// Substrings of ngspice's output, lower case, that show an operating point or a time step found
/// only by ngspice's fallbacks: the transient operating point after gmin and source stepping fail.
pub const FALLBACK_PATTERNS: [&str; 4] = ["transient op", "optran", "timestep too small", "stepping failed"];

/// Substrings of ngspice's output, lower case, that fail a run. A clean operating point prints
/// none of them, so a warning of a singular matrix or a missing vector is never taken as a pass.
pub const ERROR_PATTERNS: [&str; 9] =
    ["error", "warning", "aborted", "interrupted", "fatal", "not found", "could not", "cannot", "no simulations run"];

/// The kit's folder under $PDK_ROOT.
pub fn kit_root() -> Result<PathBuf> {
    let root = std::env::var_os("PDK_ROOT").ok_or_else(|| io_error(Path::new("PDK_ROOT"), "not set"))?;
    let kit = PathBuf::from(root).join(KIT);
    if !kit.is_dir() {
        return Err(io_error(&kit, "no such folder"));
    }
    Ok(kit)
}

fn ngspice_folder() -> Result<PathBuf> {
    Ok(kit_root()?.join("libs.tech/ngspice"))
}

/// Title line, model libraries and temperature of a deck.
pub fn header(title: &str, corner: &Corner) -> Result<String> {
    let models = ngspice_folder()?.join("models");
    let mut text = format!("{title}\n");
    for (file, section) in [("cornerMOSlv.lib", corner.mos), ("cornerRES.lib", corner.res)] {
        let path = models.join(file);
        if !path.is_file() {
            return Err(io_error(&path, "no such file"));
        }
        text += &format!(".lib {} {section}\n", path.display());
    }
    text += &format!(".temp {}\n", corner.temp);
    Ok(text)
}

/// Figures printed by ngspice as `name = value`, keyed in lower case.
#[derive(Debug, Default)]
pub struct Figures {
    values: BTreeMap<String, Vec<f64>>,
}

impl Figures {
    pub fn parse(text: &str) -> Figures {
        let mut values: BTreeMap<String, Vec<f64>> = BTreeMap::new();
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if let [name, "=", value] = words[..] {
                let number = value.parse::<f64>().unwrap_or(f64::NAN);
                values.entry(name.to_lowercase()).or_default().push(number);
            }
        }
        Figures { values }
    }

    /// A figure printed exactly once, as a finite number.
    pub fn get(&self, name: &str) -> std::result::Result<f64, String> {
        match self.values.get(&name.to_lowercase()).map(|v| &v[..]) {
            None | Some([]) => Err(format!("no figure {name}")),
            Some([value]) if value.is_finite() => Ok(*value),
            Some([_]) => Err(format!("figure {name} is not a number")),
            Some(_) => Err(format!("figure {name} is printed more than once")),
        }
    }
}

/// Lines of ngspice's output that match one of the error patterns. The circuit's title and the
/// printed figures are skipped, because a cell or figure name may hold a pattern.
pub fn error_lines(text: &str) -> Vec<String> {
    text.lines()
        .filter(|line| {
            let lower = line.to_lowercase();
            let figure = matches!(line.split_whitespace().collect::<Vec<_>>()[..], [_, "=", _]);
            !figure && !lower.starts_with("circuit:") && ERROR_PATTERNS.iter().any(|p| lower.contains(p))
        })
        .map(|line| line.trim().to_string())
        .collect()
}

/// Lines of ngspice's output that show a fallback of FALLBACK_PATTERNS.
pub fn fallback_lines(text: &str) -> Vec<String> {
    text.lines().filter(|line| FALLBACK_PATTERNS.iter().any(|p| line.to_lowercase().contains(p))).map(|l| l.trim().to_string()).collect()
}

/// Writes `deck` as DIR/NAME.sp beside a copy of the kit's .spiceinit, runs ngspice in batch
/// mode there and returns its figures. The log goes to DIR/NAME.log.
pub fn run(dir: &Path, name: &str, deck: &str) -> Result<Figures> {
    let spiceinit = ngspice_folder()?.join(".spiceinit");
    crate::write_file(&dir.join(format!("{name}.sp")), deck.as_bytes())?;
    std::fs::copy(&spiceinit, dir.join(".spiceinit")).map_err(|e| io_error(&spiceinit, e))?;

    let output = Command::new("ngspice")
        .args(["-b", &format!("{name}.sp")])
        .current_dir(dir)
        .env("PDK", KIT)
        .stdin(Stdio::null())
        .output()
        .map_err(|e| io_error(dir, format!("ngspice could not be started: {e}")))?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    let log = format!("{stdout}{stderr}");
    let log_path = dir.join(format!("{name}.log"));
    crate::write_file(&log_path, log.as_bytes())?;

    let mut errors = error_lines(&log);
    errors.extend(fallback_lines(&log));
    if !output.status.success() || !errors.is_empty() {
        let status = match output.status.code() {
            Some(code) => format!("exit {code}"),
            None => "killed by a signal".to_string(),
        };
        let first = errors.iter().take(3).cloned().collect::<Vec<_>>().join(" | ");
        return Err(io_error(&log_path, format!("ngspice failed ({status}): {first}")));
    }
    Ok(Figures::parse(&stdout))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn figures_are_read_once_and_finite() {
        let figures = Figures::parse("No. of Data Rows : 1\nc0_yp = -2.96928e-01\nc1_YP = nan\nc2_yp = 1\nc2_yp = 2\n");
        assert_eq!(figures.get("C0_YP"), Ok(-0.296928));
        assert!(figures.get("c1_yp").unwrap_err().contains("not a number"));
        assert!(figures.get("c2_yp").unwrap_err().contains("more than once"));
        assert!(figures.get("c3_yp").unwrap_err().contains("no figure"));
    }

    #[test]
    fn corners_are_labelled_as_the_kit_labels_its_libraries() {
        assert_eq!(TT.label(), "tt_1p20V_25C");
        assert_eq!(SS.label(), "ss_1p08V_125C");
    }

    #[test]
    fn fallbacks_are_found() {
        let log = "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Transient op started\ntran: Timestep too small\n";
        assert_eq!(fallback_lines(log).len(), 3);
        assert!(fallback_lines("Note: Starting true gmin stepping\nNote: True gmin stepping completed\n").is_empty());
    }

    #[test]
    fn error_lines_are_found() {
        let log = "Circuit: sense errorp\nError: unknown subckt: xdut.xt4\nWarning from checkvalid: vector yq is not available\nc0_yp = 1\n";
        assert_eq!(error_lines(log).len(), 2);
        assert!(error_lines("Note: Simulation executed from .control section\nc0_yp = 1\n").is_empty());
    }
}
