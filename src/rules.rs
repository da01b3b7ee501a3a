use crate::error::{Error, Result};
use crate::geom::Nm;
use serde::de::{Deserializer, MapAccess, Visitor};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

/// Every rule ODLAY draws with. Only these are validated; the kit's own
/// non-numeric entries such as LBE_h are left alone.
pub const USED: &[&str] = &[
    "grid", "NW_a", "NW_b", "NW_c", "NW_d", "NW_e", "NW_f", "Act_a", "Act_b", "Act_c", "Act_d", "Gat_a",
    "Gat_b", "Gat_c", "Gat_d", "Gat_e", "pSD_a", "pSD_b", "pSD_c", "pSD_c1", "pSD_i", "pSD_d", "pSD_d1", "pSD_j",
    "pSD_k", "pSD_l", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
    "M1_a", "M1_b", "M1_c1", "M1_d", "M1_e", "V1_a", "V1_b", "V1_c", "V1_c1", "Mn_a", "Mn_b",
    "Mn_c", "Mn_d", "Vn_c1", "Sal_a", "Sal_b", "Sal_c", "Sal_d", "Sal_e", "EXTB_a", "EXTB_b",
    "Rppd_a", "Rppd_b", "Rppd_c", "Rppd_d", "Rppd_e",
];

pub const DEFAULT_FILE: &str = "sg13g2_tech_default.json";
pub const TECH_FILE: &str = "sg13g2_tech_mod.json";
pub const LAYERS_FILE: &str = "layers_def.drc";

/// The three files the kit's KLayout deck reads its values from.
#[derive(Clone, Debug)]
pub struct DeckFiles {
    pub default: PathBuf,
    pub tech: PathBuf,
    pub layers: PathBuf,
}

impl DeckFiles {
    /// ODLAY_DECK names a folder holding copies of the three files;
    /// without it the kit's own files under PDK_ROOT are read.
    pub fn locate(kit: &str) -> Result<DeckFiles> {
        if let Some(dir) = std::env::var_os("ODLAY_DECK") {
            return Ok(DeckFiles::in_dir(Path::new(&dir)));
        }
        let root = std::env::var_os("PDK_ROOT").ok_or_else(|| Error::Deck {
            file: PathBuf::from("$PDK_ROOT"),
            what: "PDK_ROOT is not set and ODLAY_DECK names no copy".into(),
        })?;
        let klayout = Path::new(&root).join(kit).join("libs.tech/klayout");
        let decks = klayout.join("tech/drc/rule_decks");
        Ok(DeckFiles {
            default: decks.join(DEFAULT_FILE),
            tech: klayout.join("python/sg13g2_pycell_lib").join(TECH_FILE),
            layers: decks.join(LAYERS_FILE),
        })
    }

    pub fn in_dir(dir: &Path) -> DeckFiles {
        DeckFiles {
            default: dir.join(DEFAULT_FILE),
            tech: dir.join(TECH_FILE),
            layers: dir.join(LAYERS_FILE),
        }
    }
}

#[derive(Clone, Debug)]
pub struct Rules {
    values: BTreeMap<String, Nm>,
    layers: BTreeMap<String, (i16, i16)>,
    pub files: DeckFiles,
}

impl Rules {
    pub fn load(files: &DeckFiles) -> Result<Rules> {
        let tech = read_rule_file(&files.tech)?;
        let default = read_rule_file(&files.default)?;

        // as the deck does: tech_rules.merge(default_rules), so the default file wins
        let mut merged: BTreeMap<String, (serde_json::Value, PathBuf)> = BTreeMap::new();
        for (source, entries) in [(&files.tech, &tech), (&files.default, &default)] {
            for (key, value) in entries {
                merged.insert(key.clone(), (value.clone(), source.clone()));
            }
        }

        let mut values = BTreeMap::new();
        for &rule in USED {
            for (source, entries) in [(&files.tech, &tech), (&files.default, &default)] {
                if entries.iter().filter(|(key, _)| key == rule).count() > 1 {
                    return Err(Error::Rule {
                        rule: rule.into(),
                        file: source.clone(),
                        what: "given more than once".into(),
                    });
                }
            }
            let (value, source) = merged.get(rule).ok_or_else(|| Error::Rule {
                rule: rule.into(),
                file: files.default.clone(),
                what: format!("missing here and in {}", files.tech.display()),
            })?;
            let um = value.as_f64().ok_or_else(|| Error::Rule {
                rule: rule.into(),
                file: source.clone(),
                what: format!("not a number: {value}"),
            })?;
            let nm = um * 1000.0;
            if !nm.is_finite() || nm < 0.0 || (nm - nm.round()).abs() > 1e-6 {
                return Err(Error::Rule {
                    rule: rule.into(),
                    file: source.clone(),
                    what: format!("{um} um is not a whole number of nanometres"),
                });
            }
            values.insert(rule.to_string(), nm.round() as Nm);
        }

        let grid = values["grid"];
        if grid <= 0 {
            return Err(Error::Rule {
                rule: "grid".into(),
                file: files.default.clone(),
                what: "must be positive".into(),
            });
        }

        let layers = read_layers(&files.layers)?;
        Ok(Rules { values, layers, files: files.clone() })
    }

    /// A rule value in nanometres. Asking for a rule that is not in USED is a
    /// programming error, so it panics with the rule's name.
    pub fn get(&self, rule: &str) -> Nm {
        match self.values.get(rule) {
            Some(v) => *v,
            None => panic!("rule {rule} is not in rules::USED"),
        }
    }

    pub fn grid(&self) -> Nm {
        self.get("grid")
    }

    /// Layer and datatype of a layer named as in the deck's layers_def.drc.
    pub fn layer(&self, name: &str) -> Result<(i16, i16)> {
        self.layers.get(name).copied().ok_or_else(|| Error::Deck {
            file: self.files.layers.clone(),
            what: format!("no layer named {name}"),
        })
    }
}

fn read_rule_file(path: &Path) -> Result<Vec<(String, serde_json::Value)>> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::Deck {
        file: path.to_path_buf(),
        what: e.to_string(),
    })?;
    let file: RuleFile = serde_json::from_str(&text).map_err(|e| Error::Deck {
        file: path.to_path_buf(),
        what: format!("not readable as JSON: {e}"),
    })?;
    Ok(file.drc_rules.0)
}

#[derive(Deserialize)]
struct RuleFile {
    drc_rules: Ordered,
}

/// Keeps every key of a JSON object in file order, repeated keys included,
/// which serde_json's maps would fold into one.
struct Ordered(Vec<(String, serde_json::Value)>);

impl<'de> Deserialize<'de> for Ordered {
    fn deserialize<D: Deserializer<'de>>(deserializer: D) -> std::result::Result<Self, D::Error> {
        struct OrderedVisitor;
        impl<'de> Visitor<'de> for OrderedVisitor {
            type Value = Ordered;
            fn expecting(&self, f: &mut fmt::Formatter) -> fmt::Result {
                f.write_str("an object of rule values")
            }
            fn visit_map<A: MapAccess<'de>>(self, mut map: A) -> std::result::Result<Ordered, A::Error> {
                let mut entries = Vec::new();
                while let Some((key, value)) = map.next_entry::<String, serde_json::Value>()? {
                    entries.push((key, value));
                }
                Ok(Ordered(entries))
            }
        }
        deserializer.deserialize_map(OrderedVisitor)
    }
}

/// Reads lines such as `activ_drw = get_polygons(1, 0)` and `metal1_text = labels(8, 25)`.
fn read_layers(path: &Path) -> Result<BTreeMap<String, (i16, i16)>> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::Deck {
        file: path.to_path_buf(),
        what: e.to_string(),
    })?;
    let mut layers = BTreeMap::new();
    for line in text.lines() {
        let Some((name, rest)) = line.split_once("= get_polygons(").or_else(|| line.split_once("= labels(")) else { continue };
        let name = name.trim();
        let numbers: Vec<&str> = rest.trim_end_matches(')').split(',').map(str::trim).collect();
        let parsed = match numbers.as_slice() {
            [layer, datatype] => layer.parse::<i16>().ok().zip(datatype.parse::<i16>().ok()),
            _ => None,
        };
        let pair = parsed.ok_or_else(|| Error::Deck {
            file: path.to_path_buf(),
            what: format!("cannot read layer line '{}'", line.trim()),
        })?;
        layers.insert(name.to_string(), pair);
    }
    if layers.is_empty() {
        return Err(Error::Deck { file: path.to_path_buf(), what: "no layer definitions".into() });
    }
    Ok(layers)
}
