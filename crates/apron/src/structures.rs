//! Test arrangements built from library cells: the per-cell bench (a cell
//! between two taps, used by DRC, LVS and extraction), the abutment array,
//! and the DC benches of the tap and fill cells.

use crate::cell::{Cell, Class, Label};
use crate::cells::{cell_name, library};
use crate::geom::Orient;
use crate::layers::Layer;
use crate::template::*;

fn find<'a>(lib: &'a [Cell], name: &str) -> &'a Cell {
    lib.iter().find(|c| c.name == name).unwrap_or_else(|| panic!("no cell {}", name))
}

/// Place `names` left to right in one row at height `y` with orientation `o`.
/// Returns the row width.
fn place_row(top: &mut Cell, lib: &[Cell], names: &[String], y: i64, o: Orient, tag: &str) -> i64 {
    let mut x = 0;
    for (i, n) in names.iter().enumerate() {
        let c = find(lib, n);
        top.insts.push(crate::cell::Inst {
            cell: c.name.clone(),
            name: format!("{}{}", tag, i),
            x,
            y,
            orient: o,
            cell_size: (c.width, c.height),
        });
        x += c.width;
    }
    x
}

/// Label every pin of instance `inst` at the top level, as `prefix + pin`.
fn label_pins(top: &mut Cell, lib: &[Cell], inst: usize, prefix: &str, skip_power: bool) {
    let i = top.insts[inst].clone();
    let c = find(lib, &i.cell);
    for p in &c.pins {
        if skip_power && (p.name == "VDD" || p.name == "VSS") {
            continue;
        }
        let r = i.orient.map_rect(c.width, c.height, i.x, i.y, &p.rects[0]);
        let (cx, cy) = r.center();
        top.labels.push(Label { layer: Layer::Metal1Text, text: format!("{}{}", prefix, p.name), x: cx, y: cy });
    }
}

fn power_labels(top: &mut Cell) {
    top.labels.push(Label { layer: Layer::Metal1Text, text: "VSS".into(), x: SITE_W / 2, y: 0 });
    top.labels.push(Label { layer: Layer::Metal1Text, text: "VDD".into(), x: SITE_W / 2, y: ROW_H });
}

/// tb_<cell>: tap | cell | tap, with top-level labels on the cell's pins.
pub fn bench(cell: &Cell) -> Cell {
    let lib = library();
    let tap = cell_name("tap");
    let names = vec![tap.clone(), cell.name.clone(), tap];
    let mut top = Cell::new(&format!("tb_{}", cell.name), 0, Class::Core);
    top.width = place_row(&mut top, &lib, &names, 0, Orient::N, "I");
    label_pins(&mut top, &lib, 1, "", true);
    power_labels(&mut top);
    top
}

/// An Eulerian circuit of the complete directed graph with loops on n nodes:
/// a sequence of n*n + 1 node indices in which every ordered pair (a, b),
/// a == b included, appears exactly once as neighbours.
pub fn all_pairs_sequence(n: usize) -> Vec<usize> {
    let mut used = vec![vec![false; n]; n];
    let mut stack = vec![0usize];
    let mut circuit = vec![];
    while let Some(&v) = stack.last() {
        if let Some(w) = (0..n).find(|&w| !used[v][w]) {
            used[v][w] = true;
            stack.push(w);
        } else {
            circuit.push(stack.pop().unwrap());
        }
    }
    circuit.reverse();
    circuit
}

/// x ranges (cell frame, in orientation `o`) of a cell's VSS rail ties:
/// Activ across y = 0 (the tap's tie, a storage cell's p+ ring rail bars).
fn rail_tie_spans(c: &Cell, o: Orient) -> Vec<(i64, i64)> {
    let mut v: Vec<(i64, i64)> = c
        .shapes_on(Layer::Activ)
        .filter(|r| r.y0 < 0 && r.y1 > 0)
        .map(|r| match o {
            Orient::N | Orient::FS => (r.x0, r.x1),
            Orient::FN | Orient::S => (c.width - r.x1, c.width - r.x0),
        })
        .collect();
    v.sort();
    v
}

/// A row's cells with taps inserted so that no stretch between rail ties
/// exceeds the template's tap pitch (LU.a / LU.b): where a cell would end
/// (or its first tie would start) more than TAP_MAX_PITCH past the last
/// tie, the tap and a second copy of the cell before it are placed first,
/// so that the pair of that cell and the next still abuts.
fn with_taps(lib: &[Cell], names: &[String], o: Orient) -> Vec<String> {
    let tap = cell_name("tap");
    let mut out: Vec<String> = vec![];
    let (mut x, mut last) = (0i64, 0i64);
    let place = |out: &mut Vec<String>, x: &mut i64, last: &mut i64, n: &String| {
        let c = find(lib, n);
        for (_, b) in rail_tie_spans(c, o) {
            *last = (*last).max(*x + b);
        }
        *x += c.width;
        out.push(n.clone());
    };
    for (i, n) in names.iter().enumerate() {
        let c = find(lib, n);
        let ties = rail_tie_spans(c, o);
        let reach = match ties.first() {
            Some(&(a, _)) => x + a,
            None => x + c.width,
        };
        if reach - last > TAP_MAX_PITCH && i > 0 && names[i - 1] != tap {
            let prev = names[i - 1].clone();
            place(&mut out, &mut x, &mut last, &tap);
            place(&mut out, &mut x, &mut last, &prev);
        }
        place(&mut out, &mut x, &mut last, n);
    }
    if x - last > TAP_MAX_PITCH {
        place(&mut out, &mut x, &mut last, &tap);
    }
    out
}

/// abut_array: four rows at the row pitch (N, FS, FN, S) so that rails are
/// shared and both mirrorings meet; each row holds every cell beside every
/// other cell (both orders, and beside itself). Rows are rotations of the
/// same circuit so that different cells meet across the shared rails. Taps
/// are added where a stretch between ties would pass the template's tap
/// pitch (`with_taps`), keeping every pair.
pub fn abut_array() -> Cell {
    let lib = library();
    let n = lib.len();
    let seq = all_pairs_sequence(n);
    let mut top = Cell::new("abut_array", 0, Class::Core);
    let orients = [Orient::N, Orient::FS, Orient::FN, Orient::S];
    let mut width = 0;
    for (r, o) in orients.iter().enumerate() {
        // rotate the circuit (without its repeated end point) by r*(n+1)
        let body = &seq[..seq.len() - 1];
        let k = (r * (n + 1)) % body.len();
        let mut rot: Vec<usize> = body[k..].iter().chain(body[..k].iter()).copied().collect();
        rot.push(rot[0]);
        let names: Vec<String> = rot.iter().map(|&i| lib[i].name.clone()).collect();
        let names = with_taps(&lib, &names, *o);
        width = width.max(place_row(&mut top, &lib, &names, r as i64 * ROW_H, *o, &format!("R{}_", r)));
    }
    top.width = width;
    top.height = 4 * ROW_H;
    top
}

/// dc_tap: inv_1 | tap | inv_1. The inverters carry no ties, so their wells
/// and substrate reach the rails only through the tap.
pub fn dc_tap() -> Cell {
    let lib = library();
    let inv = cell_name("inv_1");
    let names = vec![inv.clone(), cell_name("tap"), inv];
    let mut top = Cell::new("dc_tap", 0, Class::Core);
    top.width = place_row(&mut top, &lib, &names, 0, Orient::N, "I");
    label_pins(&mut top, &lib, 0, "L", true);
    label_pins(&mut top, &lib, 2, "R", true);
    power_labels(&mut top);
    top
}

/// dc_fill_<k>: inv_1 | fill_k | tap | fill_k | inv_1. The inverters' wells
/// reach the tap only through the fill cells' bands.
pub fn dc_fill(sites: i64) -> Cell {
    let lib = library();
    let inv = cell_name("inv_1");
    let fill = cell_name(&format!("fill_{}", sites));
    let names = vec![inv.clone(), fill.clone(), cell_name("tap"), fill, inv];
    let mut top = Cell::new(&format!("dc_fill_{}", sites), 0, Class::Core);
    top.width = place_row(&mut top, &lib, &names, 0, Orient::N, "I");
    label_pins(&mut top, &lib, 0, "L", true);
    label_pins(&mut top, &lib, 4, "R", true);
    power_labels(&mut top);
    top
}

/// lvs_<cell> for the deviceless tap and fill cells: inv_1 | tap, and
/// inv_1 | fill_k | tap. The inverter carries no ties, so its bulks reach
/// the rails only through the tap (and through the fill's bands); labels
/// are the inverter's own pin names.
pub fn lvs_bench(cell: &Cell) -> Option<Cell> {
    let lib = library();
    let inv = cell_name("inv_1");
    let tap = cell_name("tap");
    let names = match cell.class {
        Class::WellTap => vec![inv, cell.name.clone()],
        Class::Spacer => vec![inv, cell.name.clone(), tap],
        Class::Core => return None,
    };
    let mut top = Cell::new(&format!("lvs_{}", cell.name), 0, Class::Core);
    top.width = place_row(&mut top, &lib, &names, 0, Orient::N, "I");
    label_pins(&mut top, &lib, 0, "", true);
    power_labels(&mut top);
    Some(top)
}

/// template_view: two rows sharing the VDD rail (N, then FS), each
/// tap | inv_1 | buf_1 | fill_2 | tap; rendered into docs/template.png.
pub fn template_view() -> Cell {
    let lib = library();
    let names: Vec<String> = ["tap", "inv_1", "buf_1", "fill_2", "tap"].iter().map(|n| cell_name(n)).collect();
    let mut top = Cell::new("template_view", 0, Class::Core);
    top.width = place_row(&mut top, &lib, &names, 0, Orient::N, "A");
    place_row(&mut top, &lib, &names, ROW_H, Orient::FS, "B");
    top.height = 2 * ROW_H;
    top
}

/// Every top-level arrangement written by `apron build`.
pub fn all() -> Vec<Cell> {
    let mut v: Vec<Cell> = library().iter().map(bench).collect();
    v.extend(library().iter().filter_map(lvs_bench));
    v.push(abut_array());
    v.push(template_view());
    v.push(dc_tap());
    for k in [1, 2, 4] {
        v.push(dc_fill(k));
    }
    v
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn sequence_has_every_pair_once() {
        for n in 1..8 {
            let s = all_pairs_sequence(n);
            assert_eq!(s.len(), n * n + 1);
            let mut seen = std::collections::HashSet::new();
            for w in s.windows(2) {
                assert!(seen.insert((w[0], w[1])), "pair repeated");
            }
            assert_eq!(seen.len(), n * n);
        }
    }
    /// x ranges (cell frame) of a cell's VSS rail ties: Activ across y = 0
    /// (the tap's tie, a storage cell's p+ ring rail bars).
    fn rail_ties(c: &Cell) -> Vec<(i64, i64)> {
        c.shapes_on(Layer::Activ).filter(|r| r.y0 < 0 && r.y1 > 0).map(|r| (r.x0, r.x1)).collect()
    }
    #[test]
    fn abut_rows_keep_every_pair() {
        // the taps added for the tap pitch leave every ordered pair abutting in every row
        let a = abut_array();
        let lib = library();
        for r in 0..4 {
            let mut row: Vec<&crate::cell::Inst> = a.insts.iter().filter(|i| i.y == r * ROW_H).collect();
            row.sort_by_key(|i| i.x);
            let mut seen = std::collections::HashSet::new();
            for w in row.windows(2) {
                seen.insert((w[0].cell.clone(), w[1].cell.clone()));
            }
            for x in &lib {
                for y in &lib {
                    assert!(seen.contains(&(x.name.clone(), y.name.clone())), "row {}: {} | {} missing", r, x.name, y.name);
                }
            }
        }
    }
    #[test]
    fn taps_close_enough_in_abut_rows() {
        // Every stretch of a row between rail ties (taps, or the rail bars of
        // a storage cell's rings) is at most the template's tap pitch.
        let a = abut_array();
        let lib = library();
        for r in 0..4 {
            let mut ties: Vec<(i64, i64)> = vec![];
            let mut w = 0;
            for i in a.insts.iter().filter(|i| i.y == r * ROW_H) {
                let c = find(&lib, &i.cell);
                for (x0, x1) in rail_ties(c) {
                    let (m0, m1) = match i.orient {
                        Orient::N | Orient::FS => (x0, x1),
                        Orient::FN | Orient::S => (c.width - x1, c.width - x0),
                    };
                    ties.push((i.x + m0, i.x + m1));
                }
                w = w.max(i.x + c.width);
            }
            ties.sort();
            ties.push((w, w));
            let mut prev = 0;
            for (t0, t1) in ties {
                assert!(t0 - prev <= TAP_MAX_PITCH, "row {} gap {} at {}", r, t0 - prev, t0);
                prev = prev.max(t1);
            }
        }
    }
}
