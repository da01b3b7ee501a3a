use crate::geom::{Nm, Rect};

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    PSD,
    Metal1,
    Via1,
    Metal2,
    NWell,
    SalBlock,
    ExtBlock,
    PolyRes,
    Boundary,
}

impl Layer {
    /// The layer's name in the deck's layers_def.drc.
    pub fn deck_name(self) -> &'static str {
        match self {
            Layer::Activ => "activ_drw",
            Layer::GatPoly => "gatpoly_drw",
            Layer::Cont => "cont_drw",
            Layer::PSD => "psd_drw",
            Layer::Metal1 => "metal1_drw",
            Layer::Via1 => "via1_drw",
            Layer::Metal2 => "metal2_drw",
            Layer::NWell => "nwell_drw",
            Layer::SalBlock => "salblock_drw",
            Layer::ExtBlock => "extblock_drw",
            Layer::PolyRes => "polyres_drw",
            Layer::Boundary => "prboundary_drw",
        }
    }

    pub fn pin_name(self) -> Option<&'static str> {
        match self {
            Layer::Metal1 => Some("metal1_pin"),
            Layer::Metal2 => Some("metal2_pin"),
            _ => None,
        }
    }

    /// The text layer that the kit's LVS deck reads net names from.
    pub fn text_name(self) -> Option<&'static str> {
        match self {
            Layer::Metal1 => Some("metal1_text"),
            Layer::Metal2 => Some("metal2_text"),
            _ => None,
        }
    }

    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Metal1 => Some("Metal1"),
            Layer::Metal2 => Some("Metal2"),
            _ => None,
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A placed copy of another cell; `flipped` mirrors it about its own x axis
/// before it is moved, as a mirrored row is.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub x: Nm,
    pub y: Nm,
    pub flipped: bool,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Debug)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub power: Option<bool>,
}

/// The implementation view of a cell: shapes, pins and instances.
#[derive(Clone, Debug)]
pub struct Layout {
    pub name: String,
    pub width: Nm,
    pub height: Nm,
    pub row: bool,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
    pub ports: Vec<Port>,
    /// metal of the referenced cells, placed, for the abstract view of a slice
    pub flat: Vec<Shape>,
}

impl Layout {
    pub fn new(name: &str, width: Nm, height: Nm, row: bool) -> Layout {
        Layout {
            name: name.to_string(),
            width,
            height,
            row,
            shapes: Vec::new(),
            pins: Vec::new(),
            instances: Vec::new(),
            ports: Vec::new(),
            flat: Vec::new(),
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
    }

    pub fn add_net(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.add(layer, rect, Some(net));
    }

    /// A pin is drawn metal too, with a pin shape and labels over it.
    pub fn add_pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.add(layer, rect, Some(net));
        self.pins.push(Pin { net: net.to_string(), layer, rect });
    }

    pub fn extend(&mut self, shapes: impl IntoIterator<Item = Shape>) {
        self.shapes.extend(shapes);
    }

    /// Shapes and pins in a fixed order, so equal inputs write equal bytes.
    pub fn normalise(&mut self) {
        self.shapes.sort();
        self.shapes.dedup();
        self.pins.sort();
        self.pins.dedup();
    }
}
