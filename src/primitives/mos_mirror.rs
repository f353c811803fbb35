//! Interdigitated MOS current mirror
//!
//! One sg13_lv nmos or pmos leaf of ng fingers holds the whole mirror on one shared
//! diffusion. Each unit is two fingers around one drain strip, so the sources sit between
//! units. Group A (m units) is the output OUT and group B (n units) the diode-connected
//! reference IN, so the drawn current ratio OUT:IN is m:n. Equal groups are interleaved
//! ABBA, and an unequal mirror puts its smaller group in the middle of the larger one.
//!
//! Dummy rule: one dummy finger at each end of the row, so ng = 2 (m + n) + 2. A dummy
//! finger has its gate, source and drain on the source rail, so it is off.
//!
//! Wiring: three Metal2 tracks cross the fingers over the diffusion, the source rail at the
//! bottom, OUT in the middle and IN at the top, each strip reaching its own track through a
//! Via1 on a Metal1 pad. A GatPoly bar above the diffusion joins the gates of all device
//! fingers and meets IN through Metal1, Via1 and a Metal2 riser. The dummies' gates are
//! contacted below the diffusion and tied to their outer source strips.
//!
//! An NMOS mirror has its sources and bulk on VSS, and its source track drops onto the
//! Metal1 frame of its guard ring. A PMOS mirror has its sources on VDD and its bulk on the
//! port WELL, through an n+ tap 1 um wide below the fingers inside a widened NWell
//! (review finding 3). A ptap guard ring on VSS surrounds both.

use super::{Built, add_leaf, check_ports, wrap};
use crate::describe::CellDescription;
use crate::geom::{ACTIV, CONT, GATPOLY, Layer, METAL1, METAL2, NWELL, Rect, VIA1};
use crate::layout::{Cell, CutGrid, Library};
use crate::leaf::Leaf;
use crate::netlist::{Device, subckt_of};
use crate::plan::{Orientation, Plan, Role, Slot, abba, middle_out};
use crate::rules::{CNT_A, CNT_B, CNT_C, CNT_D, GAT_B, GRID, M1_B, MN_B, V1_A, snap_down, snap_up};

/// Metal2 track width, below the wide-metal width of Mn.e
const TRACK_WIDTH: i32 = 300;
const TRACK_SPACE: i32 = MN_B + 20;
/// Metal1 pad under each Via1 on a strip, with V1.c beside and V1.c1 along the strip
const PAD_WIDTH: i32 = V1_A + 20;
const PAD_HEIGHT: i32 = V1_A + 100;
/// GatPoly bar above the diffusion, from its edge
const BAR_OFFSET: i32 = 100;
const BAR_HEIGHT: i32 = 400;
/// Metal1 over the gate bar's contacts
const GATE_METAL_HEIGHT: i32 = 240;
/// Dummy gate pad below the diffusion, at least as wide as Cnt.d asks around its contact
const PAD_OFFSET: i32 = 100;
const DUMMY_PAD_HEIGHT: i32 = 480;
const DUMMY_PAD_WIDTH: i32 = CNT_A + 2 * CNT_D;
/// n+ well tap, at least 1 um wide (NBL.a), and its place below the fingers
const TAP_WIDTH: i32 = 1000;
const TAP_OFFSET: i32 = 900;
/// NWell enclosure of the tap and of the gate bar
const WELL_ENCLOSURE: i32 = 400;
/// Space from the device to the guard ring's Metal1 frame
const FRAME_CLEARANCE: i32 = 400;
/// Track overhang past the outer strips, for the endcap of Via1 (Mn.c1)
const TRACK_OVERHANG: i32 = 200;
/// Reach of an NMOS source rail into the frame
const RAIL_REACH: i32 = 300;

/// Which well the mirror's devices sit in
#[derive(Clone, Copy, PartialEq, Eq)]
enum Kind {
    Nmos,
    Pmos,
}

/// Place m output units and n reference units along the row, with a dummy finger at each end
pub fn plan(m: usize, n: usize) -> Result<Plan, String> {
    if m == 0 || n == 0 {
        return Err(format!("mos_mirror: {m}:{n} needs units in both groups"));
    }
    let units = m + n;
    let roles = if m == n {
        (0..units).map(|u| abba(u, false)).collect()
    } else {
        let mut order: Vec<usize> = (0..units).collect();
        order.sort_by_key(|&u| ((2 * u as i64 - (units as i64 - 1)).abs(), u));
        middle_out(&order, m, n)
    };

    // Give each unit two fingers around its drain
    let mut slots = vec![Slot { role: Role::Dummy, orientation: Orientation::R0 }];
    for role in roles {
        slots.push(Slot { role, orientation: Orientation::MirrorY });
        slots.push(Slot { role, orientation: Orientation::R0 });
    }
    slots.push(Slot { role: Role::Dummy, orientation: Orientation::MirrorY });
    let fingers = slots.len();
    Ok(Plan::new(1, fingers, slots))
}

/// Parse a length such as '2u' or '0.5u' into nm
fn nanometres(text: &str) -> Result<i64, String> {
    let (number, scale) = match text.strip_suffix('u') {
        Some(n) => (n, 1000.0),
        None => (text.strip_suffix('n').ok_or_else(|| format!("length {text} has no unit"))?, 1.0),
    };
    let value: f64 = number.parse().map_err(|_| format!("length {text} does not parse"))?;
    Ok((value * scale).round() as i64)
}

/// Write nm as a SPICE length in um
fn micrometres(value: i64) -> String {
    let text = format!("{:.3}", value as f64 / 1000.0);
    format!("{}u", text.trim_end_matches('0').trim_end_matches('.'))
}

/// Rectangles of a terminal on a layer, left to right
fn shapes(leaf: &Leaf, terminal: &str, layer: Layer) -> Vec<Rect> {
    let mut found: Vec<Rect> = leaf.terminal(terminal).shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect();
    found.sort_by_key(|r| (r.x0, r.y0));
    found
}

pub fn build(cell: &CellDescription, leaf: &Leaf, source: &str) -> Result<Built, String> {
    let kind = match leaf.model.as_str() {
        "sg13_lv_nmos" => Kind::Nmos,
        "sg13_lv_pmos" => Kind::Pmos,
        other => return Err(format!("cell {}: mos_mirror needs an sg13_lv nmos or pmos leaf, not {other}", cell.name)),
    };
    let (rail, bulk) = match kind {
        Kind::Nmos => ("VSS", "VSS"),
        Kind::Pmos => ("VDD", "WELL"),
    };
    let ports: &[&str] = match kind {
        Kind::Nmos => &["IN", "OUT", "VSS"],
        Kind::Pmos => &["IN", "OUT", "VDD", "WELL", "VSS"],
    };
    check_ports(cell, ports)?;
    let [m, n] = cell.ratio.ok_or_else(|| format!("cell {}: mos_mirror needs ratio = [m, n]", cell.name))?;
    let plan = plan(m as usize, n as usize).map_err(|e| format!("cell {}: {e}", cell.name))?;
    let fingers = plan.cols;

    // Read the fingers from the leaf
    let mut strips = shapes(leaf, "s", METAL1);
    strips.extend(shapes(leaf, "d", METAL1));
    strips.sort_by_key(|r| r.x0);
    let gates = shapes(leaf, "g", GATPOLY);
    let parameter = |key: &str| {
        leaf.params.iter().find(|(k, _)| k == key).map(|(_, v)| v.clone()).ok_or_else(|| format!("leaf {} has no {key}", leaf.name))
    };
    let leaf_fingers: usize = parameter("ng")?.parse().map_err(|_| format!("leaf {}: ng does not parse", leaf.name))?;
    if leaf_fingers != fingers || gates.len() != fingers || strips.len() != fingers + 1 {
        return Err(format!(
            "cell {}: {m}:{n} needs a leaf of {fingers} fingers, and {} has ng = {leaf_fingers} with {} gates and {} strips",
            cell.name,
            leaf.name,
            gates.len(),
            strips.len()
        ));
    }
    let diffusion = strips.iter().fold(gates[0], |acc, r| acc.union(r));
    let (bottom, top_edge) = (strips[0].y0, strips[0].y1);

    // Widen the dummy gate pads to enclose a contact, keeping Gat.b to the next gate
    let pads = [gates[0], gates[fingers - 1]].map(|gate| {
        let grow = snap_up(((DUMMY_PAD_WIDTH - gate.width()).max(0) + 1) / 2);
        (gate.x0 - grow, gate.x1 + grow)
    });
    if gates[1].x0 - pads[0].1 < GAT_B || pads[1].0 - gates[fingers - 2].x1 < GAT_B {
        return Err(format!("cell {}: the dummy gate pads come closer than Gat.b to the next gate", cell.name));
    }

    // Lay out the three tracks over the diffusion
    let height = top_edge - bottom;
    let span = 3 * TRACK_WIDTH + 2 * TRACK_SPACE;
    if height < span + PAD_HEIGHT - TRACK_WIDTH {
        return Err(format!("cell {}: fingers of {height} nm are too narrow for three tracks", cell.name));
    }
    let first = bottom + ((height - span) / 2).div_euclid(GRID) * GRID;
    let track = |k: i32| (first + k * (TRACK_WIDTH + TRACK_SPACE), first + k * (TRACK_WIDTH + TRACK_SPACE) + TRACK_WIDTH);
    let (rail_track, out_track, in_track) = (track(0), track(1), track(2));

    let mut library = Library::new();
    add_leaf(&mut library, leaf);
    let mut top = Cell::new(&cell.name);
    top.place(&leaf.name, 0, 0, Orientation::R0);

    // Drop each strip onto its track
    for (k, strip) in strips.iter().enumerate() {
        let drain_of = if k % 2 == 0 && k > 0 && k < fingers { Some(plan.slot(0, k).role) } else { None };
        let (t0, t1) = match drain_of {
            Some(Role::Group(0)) => out_track,
            Some(_) => in_track,
            None => rail_track,
        };
        let (x, y) = (strip.centre_x(), (t0 + t1) / 2);
        top.rect(METAL1, Rect::centred(x, y, PAD_WIDTH, PAD_HEIGHT));
        top.rect(VIA1, Rect::centred(x, y, V1_A, V1_A));
    }
    let (left, right) = (diffusion.x0 - TRACK_OVERHANG, diffusion.x1 + TRACK_OVERHANG);
    for (t0, t1) in [out_track, in_track] {
        top.rect(METAL2, Rect::new(left, t0, right, t1));
    }

    // Join the device gates above the diffusion
    let bar = Rect::new(gates[1].x0, top_edge + BAR_OFFSET, gates[fingers - 2].x1, top_edge + BAR_OFFSET + BAR_HEIGHT);
    let gate_metal = Rect::centred(bar.centre_x(), bar.centre_y(), bar.width(), GATE_METAL_HEIGHT);
    if gate_metal.y0 - top_edge < M1_B {
        return Err(format!("cell {}: the gate metal is too close to the strips", cell.name));
    }
    top.rect(GATPOLY, bar);
    top.rect(METAL1, gate_metal);
    let contact_area = Rect::new(gate_metal.x0, gate_metal.y0 - CNT_C, gate_metal.x1, gate_metal.y1 + CNT_C);
    let contacts = CutGrid::fill(contact_area, CNT_A, CNT_B, CNT_C, GRID)
        .ok_or_else(|| format!("cell {}: no room for gate contacts", cell.name))?;
    top.cuts(&mut library, CONT, &contacts);

    // Rise from the IN track to the gate metal
    let riser_x = gates[fingers / 2].centre_x();
    top.rect(METAL2, Rect::new(riser_x - TRACK_WIDTH / 2, in_track.0, riser_x + TRACK_WIDTH / 2, gate_metal.y1));
    top.rect(VIA1, Rect::centred(riser_x, gate_metal.centre_y(), V1_A, V1_A));

    // Tie each dummy gate to its outer source strips below the diffusion
    for ((x0, x1), outer, inner) in [(pads[0], strips[0], strips[1]), (pads[1], strips[fingers - 1], strips[fingers])] {
        let pad = Rect::new(x0, bottom - PAD_OFFSET - DUMMY_PAD_HEIGHT, x1, bottom - PAD_OFFSET);
        top.rect(GATPOLY, pad);
        let cut_x0 = snap_down(pad.centre_x() - CNT_A / 2);
        let cut = Rect::new(cut_x0, pad.centre_y() - CNT_A / 2, cut_x0 + CNT_A, pad.centre_y() + CNT_A / 2);
        top.rect(CONT, cut);
        top.rect(METAL1, Rect::new(outer.x0.min(inner.x0), cut.y0 - CNT_C, outer.x1.max(inner.x1), bottom));
    }
    let mut body = diffusion.union(&bar).union(&Rect::new(diffusion.x0, bottom - PAD_OFFSET - DUMMY_PAD_HEIGHT, diffusion.x1, bottom));

    // Tap the well of a PMOS mirror
    if kind == Kind::Pmos {
        let tap = Rect::new(diffusion.x0, bottom - TAP_OFFSET - TAP_WIDTH, diffusion.x1, bottom - TAP_OFFSET);
        top.rect(ACTIV, tap);
        top.rect(METAL1, tap);
        let row = Rect::centred(tap.centre_x(), tap.centre_y(), tap.width(), CNT_A + 2 * CNT_C);
        let row = Rect::new(tap.x0, row.y0, tap.x1, row.y1);
        let contacts = CutGrid::fill(row, CNT_A, CNT_B, CNT_C, GRID).expect("a tap holds a row of contacts");
        top.cuts(&mut library, CONT, &contacts);
        top.label("WELL", METAL1.label(), tap.centre_x(), tap.centre_y());
        let well = shapes(leaf, "b", NWELL).first().copied().ok_or_else(|| format!("leaf {} has no NWell", leaf.name))?;
        let widened = Rect::new(well.x0, tap.y0 - WELL_ENCLOSURE, well.x1, well.y1.max(bar.y1 + WELL_ENCLOSURE));
        top.rect(NWELL, widened);
        body = body.union(&widened);
    }

    // Run the source rail out to the frame, where an NMOS rail meets VSS
    let core = body.shrink(-FRAME_CLEARANCE);
    let rail_rect = if kind == Kind::Nmos {
        Rect::new(core.x0 - RAIL_REACH, rail_track.0, core.x1 + RAIL_REACH, rail_track.1)
    } else {
        Rect::new(left, rail_track.0, right, rail_track.1)
    };
    top.rect(METAL2, rail_rect);
    if kind == Kind::Nmos {
        for x in [rail_rect.x0 + RAIL_REACH / 2, rail_rect.x1 - RAIL_REACH / 2] {
            top.rect(VIA1, Rect::centred(x, (rail_track.0 + rail_track.1) / 2, V1_A, V1_A));
        }
    }

    // Label the ports on their tracks
    top.label("IN", METAL2.label(), diffusion.centre_x(), (in_track.0 + in_track.1) / 2);
    top.label("OUT", METAL2.label(), diffusion.centre_x(), (out_track.0 + out_track.1) / 2);
    top.label(rail, METAL2.label(), diffusion.centre_x(), (rail_track.0 + rail_track.1) / 2);
    if kind == Kind::Pmos {
        top.label("VSS", METAL1.label(), core.centre_x(), core.y0 - 150);
    }
    let extent = wrap(&mut library, &mut top, cell, core, core)?;
    library.add(top.finish());

    // Netlist one device per finger
    let w = nanometres(&parameter("w")?)? / fingers as i64;
    let params = vec![("w".to_string(), micrometres(w)), ("l".to_string(), parameter("l")?), ("ng".to_string(), "1".to_string())];
    let device = Device { prefix: "XM", model: &leaf.model, params: &params, terminals: 4 };
    let nets = |role: Role| {
        let names = match role {
            Role::Dummy => [rail, rail, rail, bulk],
            Role::Group(0) => ["OUT", "IN", rail, bulk],
            Role::Group(_) => ["IN", "IN", rail, bulk],
        };
        names.iter().map(|s| s.to_string()).collect()
    };
    let netlist = subckt_of(&cell.name, &cell.ports, source, &plan, &device, nets);
    Ok(Built { library, netlist, extent })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn roles(plan: &Plan) -> String {
        plan.slots
            .iter()
            .map(|s| match s.role {
                Role::Group(0) => 'A',
                Role::Group(_) => 'B',
                Role::Dummy => '.',
            })
            .collect()
    }

    #[test]
    fn equal_groups_interleave_abba() {
        assert_eq!(roles(&plan(2, 2).unwrap()), ".AABBBBAA.");
    }

    #[test]
    fn load_puts_its_reference_in_the_middle() {
        let plan = plan(15, 1).unwrap();
        assert_eq!(plan.cols, 34);
        assert_eq!(roles(&plan), ".AAAAAAAAAAAAAABBAAAAAAAAAAAAAAAA.");
        assert_eq!(roles(&super::plan(1, 4).unwrap()), ".BBBBAABBBB.");
    }

    #[test]
    fn lengths_round_trip() {
        assert_eq!(nanometres("24u").unwrap(), 24000);
        assert_eq!(nanometres("0.13u").unwrap(), 130);
        assert_eq!(micrometres(2000), "2u");
        assert_eq!(micrometres(130), "0.13u");
        assert!(nanometres("2").is_err());
        assert!(nanometres("xu").is_err());
    }

    #[test]
    fn empty_group_fails() {
        assert!(plan(0, 3).is_err());
    }
}
