use crate::error::{io_error, Result};
use crate::geom::Rect;
use crate::layout::Layout;
use crate::rules::Rules;
use crate::template::Template;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef,
    GdsTextElem,
};
use std::path::Path;

/// A fixed date in every header, so the same layout gives the same bytes.
fn dates() -> GdsDateTimes {
    let date = chrono::NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: date, accessed: date }
}

fn boundary(layer: (i16, i16), r: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (r.x0 as i32, r.y0 as i32, r.x1 as i32, r.y1 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

pub fn to_struct(layout: &Layout, rules: &Rules, template: &Template) -> Result<GdsStruct> {
    let mut elems = Vec::new();
    for shape in &layout.shapes {
        let layer = if shape.layer == crate::layout::Layer::Boundary {
            (rules.layer(shape.layer.deck_name())?.0, template.outline_datatype)
        } else {
            rules.layer(shape.layer.deck_name())?
        };
        elems.push(boundary(layer, &shape.rect));
    }
    // Each pin is labelled on its pin layer, which Magic reads, and on its text layer,
    // which is the only one the kit's LVS deck takes net names from.
    for pin in &layout.pins {
        let layer = rules.layer(pin.layer.pin_name().expect("pins are on metal"))?;
        let text = rules.layer(pin.layer.text_name().expect("pins are on metal"))?;
        elems.push(boundary(layer, &pin.rect));
        for (number, texttype) in [layer, text] {
            elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: pin.net.clone(),
                layer: number,
                texttype,
                xy: GdsPoint::new(pin.rect.centre_x() as i32, pin.rect.centre_y() as i32),
                ..Default::default()
            }));
        }
    }
    for instance in &layout.instances {
        let strans = instance.flipped.then(|| GdsStrans { reflected: true, ..Default::default() });
        elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.clone(),
            xy: GdsPoint::new(instance.x as i32, instance.y as i32),
            strans,
            ..Default::default()
        }));
    }
    Ok(GdsStruct { name: layout.name.clone(), dates: dates(), elems })
}

/// Writes the cell and the cells it references into one library.
pub fn write(path: &Path, layouts: &[&Layout], rules: &Rules, template: &Template) -> Result<()> {
    let mut library = GdsLibrary::new("odlay");
    library.dates = dates();
    for layout in layouts {
        library.structs.push(to_struct(layout, rules, template)?);
    }
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|e| io_error(path, format!("{e:?}")))?;
    crate::write_file(path, &bytes)
}
