use crate::devices::{Band, Device};
use crate::error::Result;
use crate::solver::Model;
use std::collections::BTreeMap;
use z3::ast::Int;

/// Device columns on the site grid: fixed left-to-right order within a band,
/// mirror pairs summing to the cell's width, centred devices on its axis.
pub struct Placement {
    pub width: Int,
    pub x: BTreeMap<String, Int>,
}

pub struct Symmetry {
    pub pairs: Vec<(String, String)>,
    pub centred: Vec<String>,
    /// pair mirrored about the centre of a third device
    pub local: Vec<(String, String, String)>,
    /// pair side by side, the second right of the first
    pub matched: Vec<(String, String)>,
}

pub fn build(model: &mut Model, devices: &[Device], symmetry: &Symmetry, max_sites: i64) -> Result<Placement> {
    model.group("placement bounds");
    let width = model.int("width");
    let mut x = BTreeMap::new();
    for device in devices {
        let var = model.int(&format!("x_{}", device.name));
        model.assert(&var.ge(0));
        model.assert(&(&var + device.sites).le(&width));
        x.insert(device.name.clone(), var);
    }
    model.assert(&width.le(max_sites));

    model.group("band order");
    for band in [Band::N, Band::R] {
        let members: Vec<&Device> = devices.iter().filter(|d| d.band == band).collect();
        for pair in members.windows(2) {
            let (a, b) = (&x[&pair[0].name], &x[&pair[1].name]);
            model.assert(&(a + pair[0].sites).le(b));
        }
        // redundant bound: a band is at least as wide as its devices
        let total: i64 = members.iter().map(|d| d.sites).sum();
        model.assert(&width.ge(total));
    }

    model.group("mirror symmetry");
    let sites: BTreeMap<&str, i64> = devices.iter().map(|d| (d.name.as_str(), d.sites)).collect();
    for (a, b) in &symmetry.pairs {
        let sum = &x[a] * 2 + sites[a.as_str()] + &x[b] * 2 + sites[b.as_str()];
        model.assert(&sum.eq(&width * 2));
    }
    for c in &symmetry.centred {
        model.assert(&(&x[c] * 2 + sites[c.as_str()]).eq(&width));
    }
    for (a, b) in &symmetry.matched {
        model.assert(&(&x[a] + sites[a.as_str()]).eq(&x[b]));
    }
    local_mirrors(model, &x, &sites, &symmetry.local)?;
    Ok(Placement { width, x })
}

/// Centres of a pair symmetric about the centre of its own device, in half sites.
fn local_mirrors(
    model: &mut Model,
    x: &BTreeMap<String, Int>,
    sites: &BTreeMap<&str, i64>,
    local: &[(String, String, String)],
) -> Result<()> {
    if local.is_empty() {
        return Ok(());
    }
    // settle the groups before, so an unsat result below is this group's own
    model.settle()?;
    model.group("local mirror symmetry");
    for (a, b, about) in local {
        let pair = &x[a] * 2 + sites[a.as_str()] + &x[b] * 2 + sites[b.as_str()];
        let centre = (&x[about] * 2 + sites[about.as_str()]) * 2;
        model.assert(&pair.eq(&centre));
    }
    model.settle()
}
