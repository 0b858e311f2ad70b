//! apron_dfrq_1: the unhardened D flip-flop (positive edge, active-low
//! asynchronous reset RESET_B, output Q), the ordinary master-slave
//! flip-flop that a library would offer. No rings, no node spacing; straight
//! gates. Twenty-seven sites.
//!
//! Circuit (cdl/apron.cdl): CKB = !CLK, R = !RESET_B; the transmission gate
//! TG1 writes D into M0 while CLK = 0; M1 = NAND2(M0, RESET_B); a clocked
//! inverter (on while CLK = 1) feeds M1 back to M0; TG2 writes M1 into S0
//! while CLK = 1; S1 = NOR2(S0, R); a clocked inverter (on while CLK = 0)
//! feeds S1 back to S0; Q = !S0.
//!
//! Stacks, left to right (N row / P row; `x/y` a split gate, N/P):
//!   A: R | RESET_B | rail | CLK | CKB
//!   master: D | CKB/CLK | M0 | CLK/CKB | NF/PF | M1 | rail | RESET_B | NA/M1 | M0 | M1/VDD
//!   slave:  M1 | CLK/CKB | S0 | CKB/CLK | NG/PG | S1 | rail | R | S1/PO | S0 | VSS/S1
//!   Q: rail | S0 | Q
//! Shared gates are contacted in the band; split gates on the channel side
//! of their row. Internal nets run on Metal2 trunks: CLK on tracks 2 (its
//! NMOS gates) and 12 (its PMOS gates), CKB on 3 and 13, RESET_B on 5, R on
//! 6, M0 and S0 on 7, M1 and S1 on 8. Pins RESET_B, CLK and D hold landings
//! on tracks 7 and 8 where no trunk passes, Q on tracks 2 and 3.

use super::*;
use crate::cell::Class;
use crate::draw::*;

pub const SITES: i64 = 27;

pub fn dfrq_1() -> Cell {
    let mut c = Cell::new(&cell_name("dfrq_1"), SITES * SITE_W, Class::Core);
    template_frame(&mut c);
    let an = [SC::D("R"), SC::G("RESET_B"), SC::D("VSS"), SC::G("CLK"), SC::D("CKB")];
    let ap = [SC::D("R"), SC::G("RESET_B"), SC::D("VDD"), SC::G("CLK"), SC::D("CKB")];
    let mn = [
        SC::D("D"), SC::G("CKB"), SC::D("M0"), SC::G("CLK"), SC::Dx("NF"), SC::G("M1"),
        SC::D("VSS"), SC::G("RESET_B"), SC::Dx("NA"), SC::G("M0"), SC::D("M1"),
    ];
    let mp = [
        SC::D("D"), SC::G("CLK"), SC::D("M0"), SC::G("CKB"), SC::Dx("PF"), SC::G("M1"),
        SC::D("VDD"), SC::G("RESET_B"), SC::D("M1"), SC::G("M0"), SC::D("VDD"),
    ];
    let sn = [
        SC::D("M1"), SC::G("CLK"), SC::D("S0"), SC::G("CKB"), SC::Dx("NG"), SC::G("S1"),
        SC::D("VSS"), SC::G("R"), SC::D("S1"), SC::G("S0"), SC::D("VSS"),
    ];
    let sp = [
        SC::D("M1"), SC::G("CKB"), SC::D("S0"), SC::G("CLK"), SC::Dx("PG"), SC::G("S1"),
        SC::D("VDD"), SC::G("R"), SC::Dx("PO"), SC::G("S0"), SC::D("S1"),
    ];
    let qn = [SC::D("VSS"), SC::G("S0"), SC::D("Q")];
    let qp = [SC::D("VDD"), SC::G("S0"), SC::D("Q")];
    let xa = ACT_X_INSET;
    let (mut ts, xa1) = dual_stack(&mut c, xa, &an, &ap, &[(1, 7), (3, 7)]);
    let xm = xa1 + ACT_B.value;
    let (t, xm1) = dual_stack(&mut c, xm, &mn, &mp, &[(5, 8), (7, 5), (9, 7)]);
    ts.extend(t);
    let xs = xm1 + ACT_B.value;
    let (t, xs1) = dual_stack(&mut c, xs, &sn, &sp, &[(5, 8), (7, 6), (9, 7)]);
    ts.extend(t);
    let xq = xs1 + ACT_B.value;
    let (t, xq1) = dual_stack(&mut c, xq, &qn, &qp, &[(1, 7)]);
    ts.extend(t);
    assert!(c.width - xq1 >= ACT_X_INSET, "the stacks do not fit {} sites", SITES);
    rail_straps(&mut c, &ts);
    // column centres of each stack
    let cx = |x0: i64, cols: &[SC]| -> Vec<i64> { cols_x(x0, cols).0.iter().map(|&(a, b)| (a + b) / 2).collect() };
    let (ca, cm, cs, cq) = (cx(xa, &an), cx(xm, &mn), cx(xs, &sn), cx(xq, &qn));
    let at = |x: i64, row: Row, gate: bool| -> Term {
        ts.iter()
            .find(|t| t.x == x && t.row == row && t.gate == gate)
            .unwrap_or_else(|| panic!("no {:?} terminal at x {}", row, x))
            .clone()
    };
    // straps through both rows (N and P diffusion of one net in one column)
    for x in [ca[0], ca[4], cm[0], cm[2], cs[0], cs[2], cq[2]] {
        let n = at(x, Row::N, false);
        let p = at(x, Row::P, false);
        assert_eq!(n.net, p.net);
        vwire(&mut c, x, n.y0, p.y1);
    }
    // CLK: the band contact of stack A, the NMOS gates (master column 3,
    // slave column 1) on track 2, the PMOS gates (master 1, slave 3) on 12.
    let clk = at(ca[3], Row::N, true);
    route_m2(&mut c, &[&clk, &at(cm[3], Row::N, true), &at(cs[1], Row::N, true)], 2);
    route_m2(&mut c, &[&clk, &at(cm[1], Row::P, true), &at(cs[3], Row::P, true)], 12);
    // CKB: its strap, the NMOS gates (master 1, slave 3) on track 3, the
    // PMOS gates (master 3, slave 1) on 13.
    let ckb = at(ca[4], Row::N, false);
    let ckb_p = at(ca[4], Row::P, false);
    route_m2(&mut c, &[&ckb, &at(cm[1], Row::N, true), &at(cs[3], Row::N, true)], 3);
    route_m2(&mut c, &[&ckb_p, &at(cm[3], Row::P, true), &at(cs[1], Row::P, true)], 13);
    // RESET_B: stack A's gate to the NAND's gate on track 5.
    let rb = at(ca[1], Row::N, true);
    route_m2(&mut c, &[&rb, &at(cm[7], Row::N, true)], 5);
    // R: its strap to the NOR's gate on track 6.
    route_m2(&mut c, &[&at(ca[0], Row::N, false), &at(cs[7], Row::N, true)], 6);
    // M0: its strap to the NAND's gate on track 7.
    route_m2(&mut c, &[&at(cm[2], Row::N, false), &at(cm[9], Row::N, true)], 7);
    // M1: the feedback gate, the NAND's PMOS and NMOS drains and the slave's
    // transmission gate on track 8.
    route_m2(
        &mut c,
        &[&at(cm[5], Row::N, true), &at(cm[8], Row::P, false), &at(cm[10], Row::N, false), &at(cs[0], Row::N, false)],
        8,
    );
    // S0: its strap, the NOR's gate and the output inverter's gate on track 7.
    route_m2(&mut c, &[&at(cs[2], Row::N, false), &at(cs[9], Row::N, true), &at(cq[1], Row::N, true)], 7);
    // S1: the feedback gate, the NOR's NMOS and PMOS drains on track 8.
    route_m2(&mut c, &[&at(cs[5], Row::N, true), &at(cs[8], Row::N, false), &at(cs[10], Row::P, false)], 8);
    // Pins. RESET_B and CLK: their band contacts with landings on tracks 7
    // and 8 at the vertical track beside them; D: its strap, likewise.
    let pin_band = |c: &mut Cell, name: &str, x: i64, vt: i64, dir: Dir| {
        let cov = Rect::new(x - STUB_W / 2, ty(7) - LANDING_HALF, x + STUB_W / 2, ty(8) + LANDING_HALF);
        c.add_pin(name, dir, Use::Signal, Rect::bound(&[cov, landing(vt, 7), landing(vt, 8)]));
    };
    pin_band(&mut c, "RESET_B", ca[1], (ca[1] + VTRACK - 1) / VTRACK, Dir::Input);
    pin_band(&mut c, "CLK", ca[3], ca[3] / VTRACK, Dir::Input);
    pin_band(&mut c, "D", cm[0], cm[0] / VTRACK, Dir::Input);
    // Q: its strap with landings on tracks 2 and 3 over the NMOS row.
    let qx = cq[2];
    let qcov = Rect::new(qx - STUB_W / 2, ty(2) - LANDING_HALF, qx + STUB_W / 2, ty(3) + LANDING_HALF);
    let qvt = qx / VTRACK;
    c.add_pin("Q", Dir::Output, Use::Signal, Rect::bound(&[qcov, landing(qvt, 2), landing(qvt, 3)]));
    // storage node labels (LVS and extraction keep the names)
    super::latch::label(&mut c, "M0", &at(cm[2], Row::N, false));
    super::latch::label(&mut c, "M1", &at(cs[0], Row::N, false));
    super::latch::label(&mut c, "S0", &at(cs[2], Row::N, false));
    super::latch::label(&mut c, "S1", &at(cs[8], Row::N, false));
    c
}
