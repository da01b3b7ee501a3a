use crate::geom::{Nm, Rect};
use crate::layout::{Layer, Layout, Shape};
use crate::rules::Rules;
use std::collections::BTreeMap;

/// What a pin's Via1 access point needs: the via and its Metal1 enclosure, and the Metal2
/// patch of minimum area that a router draws from the via up or down its track.
#[derive(Clone, Copy, Debug)]
pub struct AccessRules {
    pub site: Nm,
    pub pitch: Nm,
    pub height: Nm,
    pub via: Nm,
    pub metal1_side: Nm,
    pub metal1_end: Nm,
    pub metal2_width: Nm,
    pub metal2_end: Nm,
    pub metal2_space: Nm,
    pub patch: Nm,
}

impl AccessRules {
    pub fn new(rules: &Rules, site: Nm, pitch: Nm, height: Nm) -> AccessRules {
        let r = |name: &str| rules.get(name);
        let width = r("Mn_a");
        // Mn_d is an area: its value in um2 was read as nm, so it is scaled by 1000 once more
        let patch = (r("Mn_d") * 1000 + width - 1) / width;
        AccessRules {
            site,
            pitch,
            height,
            via: r("V1_a"),
            metal1_side: r("V1_c"),
            metal1_end: r("V1_c1"),
            metal2_width: width,
            // the deck values hold no endcap for Metal2 over Via1; Vn_c1 is the same endcap one level up
            metal2_end: r("Vn_c1"),
            metal2_space: r("Mn_b"),
            patch,
        }
    }

    /// The lowest centre on a Metal1 track of a Via1 whose patch drawn downwards clears a Metal2
    /// edge at `top`.
    pub fn lowest_above(&self, top: Nm) -> Nm {
        let least = top + self.metal2_space + self.patch - self.via / 2 - self.metal2_end;
        (least + self.pitch - 1).div_euclid(self.pitch) * self.pitch
    }

    /// The patches drawn up and down from a via centred at (x, y).
    pub fn patches(&self, x: Nm, y: Nm) -> [Rect; 2] {
        let (half, reach) = (self.metal2_width / 2, self.via / 2 + self.metal2_end);
        [Rect::new(x - half, y - reach, x + half, y - reach + self.patch), Rect::new(x - half, y + reach - self.patch, x + half, y + reach)]
    }

    fn enclosures(&self, x: Nm, y: Nm) -> [Rect; 2] {
        let half = self.via / 2;
        [
            Rect::new(x - half - self.metal1_side, y - half - self.metal1_end, x + half + self.metal1_side, y + half + self.metal1_end),
            Rect::new(x - half - self.metal1_end, y - half - self.metal1_side, x + half + self.metal1_end, y + half + self.metal1_side),
        ]
    }
}

fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

fn grown(r: &Rect, by: Nm) -> Rect {
    Rect::new(r.x0 - by, r.y0 - by, r.x1 + by, r.y1 + by)
}

/// Whether a patch keeps the Metal2 spacing from every Metal2 shape of another net, and half of
/// it from the cell's top and bottom edges, where the mirrored row's patches may face it.
fn clear(patch: &Rect, net: &str, metal2: &[&Shape], rules: &AccessRules) -> bool {
    let edge = (rules.metal2_space + 1) / 2;
    if patch.y0 < edge || patch.y1 > rules.height - edge {
        return false;
    }
    let zone = grown(patch, rules.metal2_space);
    !metal2.iter().any(|s| s.net.as_deref() != Some(net) && overlaps(&zone, &s.rect))
}

/// The on-track Via1 access points of each signal pin: a Metal2 track in x, a Metal1 track in y,
/// the via's enclosure inside one of the pin's Metal1 rectangles, and room for a patch of
/// minimum area both up and down the track.
pub fn points(layout: &Layout, signals: &[String], rules: &AccessRules) -> BTreeMap<String, Vec<(Nm, Nm)>> {
    let shapes: &[Shape] = if layout.instances.is_empty() { &layout.shapes } else { &layout.flat };
    let metal2: Vec<&Shape> = shapes.iter().filter(|s| s.layer == Layer::Metal2).collect();
    let mut found = BTreeMap::new();
    for net in signals {
        // every Metal1 shape of the pin's net is part of the pin in the LEF, so the router may land on any
        let pins = layout.pins.iter().filter(|p| &p.net == net && p.layer == Layer::Metal1).map(|p| p.rect);
        let own = shapes.iter().filter(|s| s.net.as_deref() == Some(net.as_str()) && s.layer == Layer::Metal1).map(|s| s.rect);
        let mut metal1: Vec<Rect> = pins.chain(own).collect();
        metal1.sort();
        metal1.dedup();
        let mut points = Vec::new();
        for rect in &metal1 {
            let first = (rect.x0 - rules.site / 2 + rules.site - 1).div_euclid(rules.site);
            let last = (rect.x1 - rules.site / 2).div_euclid(rules.site);
            for column in first..=last {
                let x = rules.site / 2 + column * rules.site;
                for track in rect.y0.div_euclid(rules.pitch)..=rect.y1.div_euclid(rules.pitch) + 1 {
                    let y = track * rules.pitch;
                    let enclosed = rules.enclosures(x, y).iter().any(|e| metal1.iter().any(|m| m.contains(e)));
                    if enclosed && rules.patches(x, y).iter().all(|p| clear(p, net, &metal2, rules)) && !points.contains(&(x, y)) {
                        points.push((x, y));
                    }
                }
            }
        }
        points.sort();
        found.insert(net.clone(), points);
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    // the kit's values: V1_a 0.19, V1_c 0.01, V1_c1 0.05, Mn_a 0.2, Mn_b 0.21, Mn_d 0.144, Vn_c1 0.05
    fn kit() -> AccessRules {
        AccessRules {
            site: 480,
            pitch: 420,
            height: 7560,
            via: 190,
            metal1_side: 10,
            metal1_end: 50,
            metal2_width: 200,
            metal2_end: 50,
            metal2_space: 210,
            patch: 720,
        }
    }

    /// A cell with a bias line at y 1.11 to 1.41 um and a pin lead up the track at x 2.16 um.
    fn cell(lead_top: Nm, other: Option<Rect>) -> Layout {
        let mut layout = Layout::new("CASE", 19680, 7560, true);
        layout.add_net(Layer::Metal2, Rect::new(0, 1110, 19680, 1410), "VBN");
        layout.add_pin("AP", Layer::Metal1, Rect::new(2055, 1155, 2265, lead_top));
        if let Some(rect) = other {
            layout.add_net(Layer::Metal2, rect, "YN");
        }
        layout
    }

    #[test]
    fn the_lowest_point_above_the_bias_line_is_on_track() {
        // 1.41 + 0.21 + 0.72 - 0.095 - 0.05 = 2.195 um, up to the track at 2.52 um
        assert_eq!(kit().lowest_above(1410), 2520);
        assert_eq!(kit().patch, 720);
    }

    #[test]
    fn a_pin_under_the_bias_line_has_no_point() {
        let rules = kit();
        let layout = cell(1365, None);
        assert_eq!(points(&layout, &["AP".to_string()], &rules)["AP"], []);
    }

    #[test]
    fn a_lead_up_past_the_bias_line_has_its_point_there() {
        let rules = kit();
        let layout = cell(2520 + 145, None);
        assert_eq!(points(&layout, &["AP".to_string()], &rules)["AP"], [(2160, 2520)]);
        // 5 nm short of the via's Metal1 endcap
        let layout = cell(2520 + 140, None);
        assert_eq!(points(&layout, &["AP".to_string()], &rules)["AP"], []);
    }

    #[test]
    fn other_metal2_on_the_track_just_inside_the_spacing_blocks_the_point() {
        let rules = kit();
        // the upward patch ends at 2.52 - 0.145 + 0.72 = 3.095 um, so another net may start at 3.305
        let at = |y0: Nm| Some(Rect::new(2060, y0, 2260, 4000));
        assert_eq!(points(&cell(2665, at(3305)), &["AP".to_string()], &rules)["AP"], [(2160, 2520)]);
        assert_eq!(points(&cell(2665, at(3300)), &["AP".to_string()], &rules)["AP"], []);
        // on the next track the shape keeps its spacing
        let beside = Some(Rect::new(2540, 2000, 2740, 4000));
        assert_eq!(points(&cell(2665, beside), &["AP".to_string()], &rules)["AP"], [(2160, 2520)]);
        let near = Some(Rect::new(2465, 2000, 2665, 4000));
        assert_eq!(points(&cell(2665, near), &["AP".to_string()], &rules)["AP"], []);
    }

    #[test]
    fn a_patch_keeps_half_the_spacing_from_the_cell_edge() {
        let rules = kit();
        let mut layout = Layout::new("EDGE", 4800, 7560, true);
        layout.add_pin("Y", Layer::Metal1, Rect::new(2055, 200, 2265, 700));
        // a via at 0.42 um sends its downward patch to -0.155 um, below the edge
        assert_eq!(points(&layout, &["Y".to_string()], &rules)["Y"], []);
        let mut layout = Layout::new("EDGE", 4800, 7560, true);
        layout.add_pin("Y", Layer::Metal1, Rect::new(2055, 600, 2265, 1300));
        assert_eq!(points(&layout, &["Y".to_string()], &rules)["Y"], [(2160, 840)]);
    }
}
