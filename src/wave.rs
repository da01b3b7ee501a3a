use std::collections::BTreeMap;

/// Columns written by ngspice's `wrdata` with `wr_singlescale` and `wr_vecnames`: a header of
/// names, the first being time, then one row of numbers a time point.
#[derive(Debug)]
pub struct Waves {
    pub time: Vec<f64>,
    columns: BTreeMap<String, Vec<f64>>,
}

impl Waves {
    pub fn parse(text: &str) -> std::result::Result<Waves, String> {
        let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty());
        let (_, header) = lines.next().ok_or("the waveform file is empty")?;
        let names: Vec<String> = header.split_whitespace().map(|n| n.to_lowercase()).collect();
        if names.first().map(String::as_str) != Some("time") {
            return Err(format!("the first column is {:?}, not time", names.first()));
        }
        let mut values: Vec<Vec<f64>> = vec![Vec::new(); names.len()];
        for (index, line) in lines {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() != names.len() {
                return Err(format!("line {} has {} numbers for {} columns", index + 1, words.len(), names.len()));
            }
            for (column, word) in values.iter_mut().zip(words) {
                let number = word.parse::<f64>().ok().filter(|v| v.is_finite());
                column.push(number.ok_or_else(|| format!("line {}: '{word}' is not a number", index + 1))?);
            }
        }
        let mut values = values.into_iter();
        let time = values.next().unwrap_or_default();
        if time.len() < 2 || time.windows(2).any(|w| w[1] < w[0]) {
            return Err("time does not run forward over two points or more".to_string());
        }
        Ok(Waves { time, columns: names.into_iter().skip(1).zip(values).collect() })
    }

    pub fn column(&self, name: &str) -> std::result::Result<&[f64], String> {
        self.columns.get(&name.to_lowercase()).map(Vec::as_slice).ok_or_else(|| format!("no column {name}"))
    }

    /// The value at time `t`, interpolated between points.
    pub fn at(&self, name: &str, t: f64) -> std::result::Result<f64, String> {
        let values = self.column(name)?;
        let last = self.time.len() - 1;
        if t < self.time[0] || t > self.time[last] {
            return Err(format!("{t:e} s is outside the run"));
        }
        let i = self.time.partition_point(|&x| x <= t).clamp(1, last);
        Ok(lerp(self.time[i - 1], values[i - 1], self.time[i], values[i], t))
    }

    /// The first time in [from, to] at which the column crosses `level` going up (`rising`) or
    /// down, interpolated between points.
    pub fn crossing(&self, name: &str, level: f64, rising: bool, from: f64, to: f64) -> std::result::Result<f64, String> {
        let values = self.column(name)?;
        for i in 1..self.time.len() {
            if self.time[i] < from || self.time[i - 1] > to {
                continue;
            }
            let (a, b) = (values[i - 1], values[i]);
            let crosses = if rising { a < level && b >= level } else { a > level && b <= level };
            if crosses {
                let t = self.time[i - 1] + (level - a) / (b - a) * (self.time[i] - self.time[i - 1]);
                if t >= from && t <= to {
                    return Ok(t);
                }
            }
        }
        let way = if rising { "rise through" } else { "fall through" };
        Err(format!("{name} does not {way} {level:.4} V between {from:e} and {to:e} s"))
    }

    /// The integral of the column over [from, to] by the trapezoid rule.
    pub fn integral(&self, name: &str, from: f64, to: f64) -> std::result::Result<f64, String> {
        if to <= from {
            return Err(format!("an empty window {from:e} to {to:e} s"));
        }
        let mut points: Vec<(f64, f64)> = vec![(from, self.at(name, from)?)];
        let values = self.column(name)?;
        for (t, v) in self.time.iter().zip(values) {
            if *t > from && *t < to {
                points.push((*t, *v));
            }
        }
        points.push((to, self.at(name, to)?));
        Ok(points.windows(2).map(|w| (w[1].0 - w[0].0) * (w[0].1 + w[1].1) / 2.0).sum())
    }
}

fn lerp(t0: f64, v0: f64, t1: f64, v1: f64, t: f64) -> f64 {
    if t1 == t0 {
        v1
    } else {
        v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp() -> Waves {
        Waves::parse(" time v(a) i(v1)\n0 0 1\n1e-9 0 1\n2e-9 1 1\n3e-9 1 3\n").unwrap()
    }

    #[test]
    fn crossings_are_interpolated_in_their_direction() {
        let waves = ramp();
        let t = waves.crossing("v(a)", 0.5, true, 0.0, 3e-9).unwrap();
        assert!((t - 1.5e-9).abs() < 1e-18, "{t}");
        assert!(waves.crossing("v(a)", 0.5, false, 0.0, 3e-9).unwrap_err().contains("does not fall"));
        assert!(waves.crossing("v(a)", 0.5, true, 1.6e-9, 3e-9).is_err(), "the crossing lies before the window");
        assert!(waves.crossing("v(b)", 0.5, true, 0.0, 3e-9).unwrap_err().contains("no column"));
    }

    #[test]
    fn integrals_take_partial_intervals() {
        let waves = ramp();
        assert!((waves.integral("v(a)", 0.0, 3e-9).unwrap() - 1.5e-9).abs() < 1e-18);
        assert!((waves.integral("v(a)", 1.5e-9, 2.5e-9).unwrap() - 0.875e-9).abs() < 1e-18);
        assert!((waves.integral("i(v1)", 2e-9, 3e-9).unwrap() - 2e-9).abs() < 1e-18);
        assert!(waves.integral("v(a)", 2e-9, 2e-9).is_err());
        assert!(waves.at("v(a)", 4e-9).is_err());
    }

    #[test]
    fn garbled_files_are_refused() {
        assert!(Waves::parse("").unwrap_err().contains("empty"));
        assert!(Waves::parse("v(a) time\n0 1\n").unwrap_err().contains("not time"));
        assert!(Waves::parse("time v(a)\n0 1\n1e-9\n").unwrap_err().contains("2 columns"));
        assert!(Waves::parse("time v(a)\n0 1\n1e-9 nan\n").unwrap_err().contains("not a number"));
        assert!(Waves::parse("time v(a)\n0 1\n").unwrap_err().contains("two points"));
        assert!(Waves::parse("time v(a)\n1e-9 1\n0 1\n").unwrap_err().contains("forward"));
    }
}
