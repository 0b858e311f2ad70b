//! Cell generators. Every cell is built from the row template's bands and rails
//! plus cell-specific devices and Metal1.

pub mod buf;
pub mod dfrq;
pub mod dice;
pub mod dice_dfrq;
pub mod fill;
pub mod inv;
pub mod latch;
pub mod tap;
pub mod tie;

use crate::cell::{Cell, Dir, Use};
use crate::geom::Rect;
use crate::layers::Layer;
use crate::rules::*;
use crate::template::*;

/// Every library cell, in library order.
pub fn library() -> Vec<Cell> {
    vec![
        inv::inv_1(),
        buf::buf_1(),
        tie::tiehi(),
        tie::tielo(),
        latch::latq_1(),
        dice::dice_latq_1(),
        dfrq::dfrq_1(),
        dice_dfrq::dice_dfrq_1(),
        tap::tap(),
        fill::fill(1),
        fill::fill(2),
        fill::fill(4),
    ]
}

pub fn cell_name(base: &str) -> String {
    format!("{}_{}", PREFIX, base)
}

/// Template bands, rails and boundary shared by every cell.
pub fn template_frame(c: &mut Cell) {
    let w = c.width;
    c.add(Layer::PrBoundary, Rect::new(0, 0, w, ROW_H));
    c.add(Layer::ThickGateOx, Rect::new(0, 0, w, ROW_H).grow(TGO_MARGIN));
    c.add(Layer::NWell, Rect::new(-NWELL_X_OVER, NWELL_Y0, w + NWELL_X_OVER, NWELL_Y1));
    c.add(Layer::PSd, Rect::new(-PSD_X_OVER, PSD_Y0, w + PSD_X_OVER, PSD_Y1));
    c.add_pin("VSS", Dir::Inout, Use::Ground, Rect::new(0, -RAIL_W / 2, w, RAIL_W / 2));
    c.add_pin("VDD", Dir::Inout, Use::Power, Rect::new(0, ROW_H - RAIL_W / 2, w, ROW_H + RAIL_W / 2));
}

/// Template frame of a ringed storage cell: as `template_frame`, without
/// the PMOS pSD band (the n+ rings cross it; pSD is drawn per PMOS group).
pub fn template_frame_ringed(c: &mut Cell) {
    let w = c.width;
    c.add(Layer::PrBoundary, Rect::new(0, 0, w, ROW_H));
    c.add(Layer::ThickGateOx, Rect::new(0, 0, w, ROW_H).grow(TGO_MARGIN));
    c.add(Layer::NWell, Rect::new(-NWELL_X_OVER, NWELL_Y0, w + NWELL_X_OVER, NWELL_Y1));
    c.add_pin("VSS", Dir::Inout, Use::Ground, Rect::new(0, -RAIL_W / 2, w, RAIL_W / 2));
    c.add_pin("VDD", Dir::Inout, Use::Power, Rect::new(0, ROW_H - RAIL_W / 2, w, ROW_H + RAIL_W / 2));
}

/// The rail sources: every diffusion terminal on VSS (VDD) strapped down
/// (up) to its rail.
pub fn rail_straps(c: &mut Cell, ts: &[crate::draw::Term]) {
    for t in ts.iter().filter(|t| !t.gate) {
        match t.net.as_str() {
            "VSS" => {
                crate::draw::vwire(c, t.x, 0, t.y1);
            }
            "VDD" => {
                crate::draw::vwire(c, t.x, t.y0, ROW_H);
            }
            _ => {}
        }
    }
}

/// The N and P diffusion terminals of `net` joined by one straight strap
/// (they share a column).
pub fn strap_through(c: &mut Cell, ts: &[crate::draw::Term], net: &str) {
    use crate::draw::{term, vwire, Row};
    let (n, p) = (term(ts, net, Row::N, false), term(ts, net, Row::P, false));
    assert_eq!(n.x, p.x, "{}: N and P diffusions are not in one column", net);
    vwire(c, n.x, n.y0, p.y1);
}

/// One column of a diffusion stack.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Col {
    Cont,
    Gate,
}

/// x-intervals of a stack of alternating contact and gate columns, starting
/// with the Activ's left edge at x0. Returns the column intervals and the
/// Activ's right edge. Contacts sit Cnt.c inside the Activ ends and Cnt.f
/// from each gate; gates are GATE_L wide.
pub fn stack_x(x0: i64, cols: &[Col]) -> (Vec<(i64, i64)>, i64) {
    assert!(cols.first() == Some(&Col::Cont) && cols.last() == Some(&Col::Cont));
    let mut out = vec![];
    let mut x = x0 + CNT_C.value;
    for (i, c) in cols.iter().enumerate() {
        match c {
            Col::Cont => {
                out.push((x, x + CNT_A.value));
                x += CNT_A.value;
            }
            Col::Gate => {
                out.push((x, x + GATE_L));
                x += GATE_L;
            }
        }
        if i + 1 < cols.len() {
            assert!(cols[i] != cols[i + 1], "columns must alternate");
            x += CNT_F.value;
        }
    }
    (out, x + CNT_C.value)
}

pub fn stack_width(cols: &[Col]) -> i64 {
    let (_, x1) = stack_x(0, cols);
    x1
}

/// Contacts in one column over the Activ span [y0, y1]: as many as fit at
/// Cnt.a / Cnt.b inside Cnt.c, centred.
pub fn contact_ys(y0: i64, y1: i64) -> Vec<(i64, i64)> {
    let inner = (y1 - y0) - 2 * CNT_C.value;
    let pitch = CNT_A.value + CNT_B.value;
    let n = (inner + CNT_B.value) / pitch;
    assert!(n >= 1);
    let span = n * CNT_A.value + (n - 1) * CNT_B.value;
    let mut start = y0 + CNT_C.value + (inner - span) / 2;
    start -= start.rem_euclid(5);
    (0..n).map(|k| (start + k * pitch, start + k * pitch + CNT_A.value)).collect()
}

/// Draw an NMOS and a PMOS stack sharing straight gate columns.
/// Returns the column intervals and the Metal1 strap extents for the contact
/// columns: (NMOS strap y0, y1) and (PMOS strap y0, y1).
pub struct Stack {
    pub cols: Vec<(i64, i64)>,
    pub n_strap: (i64, i64),
    pub p_strap: (i64, i64),
}

pub fn draw_stack(c: &mut Cell, x0: i64, cols: &[Col]) -> Stack {
    let (xs, x1) = stack_x(x0, cols);
    assert!(x0 >= ACT_X_INSET && c.width - x1 >= ACT_X_INSET, "stack does not fit the cell");
    c.add(Layer::Activ, Rect::new(x0, NMOS_Y0, x1, NMOS_Y1));
    c.add(Layer::Activ, Rect::new(x0, PMOS_Y0, x1, PMOS_Y1));
    let ny = contact_ys(NMOS_Y0, NMOS_Y1);
    let py = contact_ys(PMOS_Y0, PMOS_Y1);
    for (kind, &(a, b)) in cols.iter().zip(xs.iter()) {
        match kind {
            Col::Gate => c.add(Layer::GatPoly, Rect::new(a, POLY_Y0, b, POLY_Y1)),
            Col::Cont => {
                for &(ya, yb) in ny.iter().chain(py.iter()) {
                    c.add(Layer::Cont, Rect::new(a, ya, b, yb));
                }
            }
        }
    }
    Stack {
        cols: xs,
        n_strap: (ny[0].0 - M1_C1.value, ny[ny.len() - 1].1 + M1_C1.value),
        p_strap: (py[0].0 - M1_C1.value, py[py.len() - 1].1 + M1_C1.value),
    }
}

/// A contact on a gate column, centred on the column, with its bottom edge at y.
pub fn poly_contact(c: &mut Cell, col: (i64, i64), y: i64) -> Rect {
    let cx = (col.0 + col.1) / 2;
    let r = Rect::new(cx - CNT_A.value / 2, y, cx + CNT_A.value / 2, y + CNT_A.value);
    assert!(col.1 - col.0 >= CNT_A.value + 2 * CNT_D.value, "Cnt.d");
    assert!(y - NMOS_Y1 >= CNT_E.value && PMOS_Y0 - (y + CNT_A.value) >= CNT_E.value, "Cnt.e");
    c.add(Layer::Cont, r);
    r
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn contacts_fit() {
        let v = contact_ys(NMOS_Y0, NMOS_Y1);
        assert_eq!(v.len(), 3);
        assert_eq!(v[0], (660, 820));
        let p = contact_ys(PMOS_Y0, PMOS_Y1);
        assert_eq!(p.len(), 6);
        assert_eq!(p[0].0, PMOS_Y0 + CNT_C.value);
        assert_eq!(p[5].1, PMOS_Y1 - CNT_C.value);
    }
    #[test]
    fn signal_pins_hold_two_landings() {
        // The gate (flow/pins.py, `make lefcheck`) judges the specification's
        // count on the written LEF and GDS; this checks the generator's intent.
        for c in library() {
            for p in c.pins.iter().filter(|p| p.use_ == Use::Signal) {
                let n = landings(&p.rects, c.width).len();
                assert!(n >= 2, "{} {}: {} landings", c.name, p.name, n);
            }
        }
    }
    #[test]
    fn stack_spacing() {
        let (xs, x1) = stack_x(0, &[Col::Cont, Col::Gate, Col::Cont]);
        assert_eq!(xs, vec![(70, 230), (340, 790), (900, 1060)]);
        assert_eq!(x1, 1130);
        // Act.c: source/drain extension past the gate
        assert!(x1 - xs[1].1 >= ACT_C.value);
    }
}
