//! Placement plans

/// What a slot holds
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Role {
    /// A device of group 0 (A), 1 (B) and so on
    Group(usize),
    Dummy,
}

/// How a leaf sits in its slot
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Orientation {
    R0,
    /// Mirrored left to right, about the slot's vertical centre line
    MirrorY,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Slot {
    pub role: Role,
    pub orientation: Orientation,
}

/// A grid of slots, stored row by row from the bottom row up
#[derive(Clone, Debug, PartialEq)]
pub struct Plan {
    pub rows: usize,
    pub cols: usize,
    pub slots: Vec<Slot>,
}

impl Plan {
    pub fn new(rows: usize, cols: usize, slots: Vec<Slot>) -> Plan {
        assert_eq!(slots.len(), rows * cols, "plan of {rows} x {cols} needs as many slots");
        Plan { rows, cols, slots }
    }

    pub fn slot(&self, row: usize, col: usize) -> Slot {
        self.slots[row * self.cols + col]
    }

    /// Row, column and slot in row-major order
    pub fn iter(&self) -> impl Iterator<Item = (usize, usize, Slot)> + '_ {
        self.slots.iter().enumerate().map(|(i, s)| (i / self.cols, i % self.cols, *s))
    }

    pub fn count(&self, role: Role) -> usize {
        self.slots.iter().filter(|s| s.role == role).count()
    }

    /// Centroid of a role as twice the mean (row, column), exact in integers times the count
    pub fn centroid_sum(&self, role: Role) -> (usize, usize) {
        self.iter().filter(|(_, _, s)| s.role == role).fold((0, 0), |(r, c), (row, col, _)| (r + row, c + col))
    }

    /// True when every group has its centroid at one point
    pub fn common_centroid(&self, groups: usize) -> bool {
        let counts: Vec<usize> = (0..groups).map(|g| self.count(Role::Group(g))).collect();
        if counts.contains(&0) {
            return false;
        }
        let sums: Vec<(usize, usize)> = (0..groups).map(|g| self.centroid_sum(Role::Group(g))).collect();
        (1..groups).all(|g| {
            sums[g].0 * counts[0] == sums[0].0 * counts[g] && sums[g].1 * counts[0] == sums[0].1 * counts[g]
        })
    }

    /// Rows that hold at least one device
    pub fn active_rows(&self) -> Vec<usize> {
        (0..self.rows).filter(|&r| (0..self.cols).any(|c| self.slot(r, c).role != Role::Dummy)).collect()
    }

    /// Columns that hold at least one device
    pub fn active_cols(&self) -> Vec<usize> {
        (0..self.cols).filter(|&c| (0..self.rows).any(|r| self.slot(r, c).role != Role::Dummy)).collect()
    }

    /// Cover the slots with lattices of equal slots, each slot once
    ///
    /// From the first slot not yet covered, in row-major order, every step of up to
    /// COL_STEPS columns and ROW_STEPS rows is tried, and the lattice of the most slots kept.
    pub fn lattices(&self) -> Vec<Lattice> {
        let mut covered = vec![false; self.slots.len()];
        let mut lattices = Vec::new();
        for start in 0..self.slots.len() {
            if covered[start] {
                continue;
            }
            let (row, col, slot) = (start / self.cols, start % self.cols, self.slots[start]);
            let free = |r: usize, c: usize| r < self.rows && c < self.cols && !covered[r * self.cols + c] && self.slot(r, c) == slot;
            let mut best = Lattice { row, col, rows: 1, cols: 1, row_step: 1, col_step: 1, slot };

            // Run along the row, then repeat the run up the rows
            for col_step in 1..=COL_STEPS {
                let cols = (0..LATTICE_SIDE).take_while(|&k| free(row, col + k * col_step)).count();
                for row_step in 1..=ROW_STEPS {
                    let rows = (0..LATTICE_SIDE)
                        .take_while(|&k| (0..cols).all(|j| free(row + k * row_step, col + j * col_step)))
                        .count();
                    if rows * cols > best.rows * best.cols {
                        best = Lattice { row, col, rows, cols, row_step, col_step, slot };
                    }
                }
            }

            // Mark its slots
            for k in 0..best.rows {
                for j in 0..best.cols {
                    covered[(row + k * best.row_step) * self.cols + col + j * best.col_step] = true;
                }
            }
            lattices.push(best);
        }
        lattices
    }
}

/// Steps tried by `Plan::lattices`, the periods of ABBA rows and of their swapped neighbours
const COL_STEPS: usize = 4;
const ROW_STEPS: usize = 2;
/// Most slots along a side of a lattice, the largest count of a GDS array reference
const LATTICE_SIDE: usize = i16::MAX as usize;

/// Equal slots at regular steps, from the slot at (row, col)
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Lattice {
    pub row: usize,
    pub col: usize,
    pub rows: usize,
    pub cols: usize,
    pub row_step: usize,
    pub col_step: usize,
    pub slot: Slot,
}

impl Lattice {
    /// Row and column of every slot of the lattice
    pub fn places(&self) -> impl Iterator<Item = (usize, usize)> + '_ {
        (0..self.rows).flat_map(move |k| (0..self.cols).map(move |j| (self.row + k * self.row_step, self.col + j * self.col_step)))
    }
}

/// Group of the index-th unit along an ABBA row, with every other row swapped
pub fn abba(index: usize, swapped: bool) -> Role {
    let outer = matches!(index % 4, 0 | 3);
    Role::Group(if outer != swapped { 0 } else { 1 })
}

/// Give the smaller of groups A (m) and B (n) the first places of an order, the larger the rest
///
/// The caller orders its places from the middle out, so the smaller group sits in the
/// middle of the larger one.
pub fn middle_out(order: &[usize], m: usize, n: usize) -> Vec<Role> {
    let (inner, outer, count) = if m < n { (0, 1, m) } else { (1, 0, n) };
    let mut roles = vec![Role::Dummy; order.len()];
    for (rank, &place) in order.iter().enumerate() {
        roles[place] = Role::Group(if rank < count { inner } else { outer });
    }
    roles
}

#[cfg(test)]
mod tests {
    use super::*;

    fn plan_of(rows: usize, cols: usize, roles: &str) -> Plan {
        let slots = roles
            .chars()
            .map(|ch| Slot {
                role: match ch {
                    'A' => Role::Group(0),
                    'B' => Role::Group(1),
                    _ => Role::Dummy,
                },
                orientation: Orientation::R0,
            })
            .collect();
        Plan::new(rows, cols, slots)
    }

    #[test]
    fn abba_rows_mirrored_share_a_centroid() {
        assert!(plan_of(2, 4, "ABBABAAB").common_centroid(2));
    }

    #[test]
    fn shifted_group_breaks_the_centroid() {
        assert!(!plan_of(1, 4, "AABB").common_centroid(2));
        assert!(!plan_of(1, 4, "BBAA").common_centroid(2));
    }

    #[test]
    fn empty_group_is_no_centroid() {
        assert!(!plan_of(1, 3, "BBB").common_centroid(2));
    }

    #[test]
    fn middle_out_gives_the_smaller_group_the_first_places() {
        assert_eq!(middle_out(&[1, 0, 2], 1, 2), [Role::Group(1), Role::Group(0), Role::Group(1)]);
        assert_eq!(middle_out(&[1, 0, 2], 2, 1), [Role::Group(0), Role::Group(1), Role::Group(0)]);
    }

    #[test]
    fn abba_swaps_on_odd_rows() {
        let row: Vec<Role> = (0..4).map(|i| abba(i, false)).collect();
        assert_eq!(row, [Role::Group(0), Role::Group(1), Role::Group(1), Role::Group(0)]);
        assert_eq!(abba(0, true), Role::Group(1));
    }

    fn covers_each_slot_once(plan: &Plan) -> bool {
        let mut seen = vec![0; plan.slots.len()];
        for lattice in plan.lattices() {
            for (r, c) in lattice.places() {
                if plan.slot(r, c) != lattice.slot {
                    return false;
                }
                seen[r * plan.cols + c] += 1;
            }
        }
        seen.iter().all(|&k| k == 1)
    }

    #[test]
    fn lattices_cover_abba_rows_with_strides() {
        let plan = plan_of(4, 8, "ABBAABBABAABBAABABBAABBABAABBAAB");
        assert!(covers_each_slot_once(&plan));
        let lattices = plan.lattices();
        assert_eq!(lattices.len(), 8);
        assert_eq!((lattices[0].cols, lattices[0].rows, lattices[0].col_step, lattices[0].row_step), (2, 2, 3, 2));
    }

    #[test]
    fn lattices_join_runs_and_split_at_a_change() {
        let plan = plan_of(2, 5, "DDDDDDDADD");
        assert!(covers_each_slot_once(&plan));
        let runs: Vec<(usize, usize, usize)> = plan.lattices().iter().map(|l| (l.row, l.col, l.cols)).collect();
        assert_eq!(runs, [(0, 0, 5), (1, 0, 2), (1, 2, 1), (1, 3, 2)]);
    }

    #[test]
    fn lattice_stops_at_the_gds_array_limit() {
        let plan = plan_of(1, LATTICE_SIDE + 2, &"D".repeat(LATTICE_SIDE + 2));
        let runs: Vec<usize> = plan.lattices().iter().map(|l| l.cols).collect();
        assert_eq!(runs, [LATTICE_SIDE, 2]);
    }

    #[test]
    fn lattices_keep_orientations_apart() {
        let slot = |orientation| Slot { role: Role::Dummy, orientation };
        let plan = Plan::new(1, 4, vec![slot(Orientation::R0), slot(Orientation::R0), slot(Orientation::MirrorY), slot(Orientation::MirrorY)]);
        let lattices = plan.lattices();
        assert_eq!(lattices.len(), 2);
        assert_eq!(lattices[1].slot.orientation, Orientation::MirrorY);
        assert!(covers_each_slot_once(&plan));
    }

    #[test]
    fn active_rows_and_columns_skip_dummies() {
        let plan = plan_of(3, 3, "DDDDADDDD");
        assert_eq!(plan.active_rows(), [1]);
        assert_eq!(plan.active_cols(), [1]);
        assert_eq!(plan.iter().nth(4).unwrap().2.role, Role::Group(0));
    }
}
