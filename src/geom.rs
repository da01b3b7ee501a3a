/// Integer nanometres, the database unit of every shape.
pub type Nm = i64;

pub fn to_nm(um: f64) -> Nm {
    (um * 1000.0).round() as Nm
}

pub fn round_up(value: Nm, step: Nm) -> Nm {
    (value + step - 1).div_euclid(step) * step
}

pub fn round_down(value: Nm, step: Nm) -> Nm {
    value.div_euclid(step) * step
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn centred(cx: Nm, cy: Nm, width: Nm, height: Nm) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> Nm {
        self.width() * self.height()
    }

    pub fn centre_x(&self) -> Nm {
        (self.x0 + self.x1) / 2
    }

    pub fn centre_y(&self) -> Nm {
        (self.y0 + self.y1) / 2
    }

    pub fn shift(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Mirror about the vertical line x = axis2 / 2.
    pub fn mirror_x(&self, axis2: Nm) -> Rect {
        Rect::new(axis2 - self.x1, self.y0, axis2 - self.x0, self.y1)
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn mirror_keeps_size() {
        let r = Rect::new(100, 0, 300, 50);
        let m = r.mirror_x(1000);
        assert_eq!(m, Rect::new(700, 0, 900, 50));
        assert_eq!(m.mirror_x(1000), r);
    }
}
