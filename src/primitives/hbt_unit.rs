//! The npn13G2 emitter unit with its substrate tie

use crate::geom::{ACTIV, METAL1, METAL2, Rect, CONT};
use crate::layout::{Cell, CutGrid, Library};
use crate::leaf::Leaf;
use crate::rules::{CNT_A, CNT_B, CNT_C, GRID};

/// Terminal geometry of an npn13G2 leaf, in the leaf's coordinates
#[derive(Clone, Debug)]
pub struct HbtUnit {
    pub leaf: String,
    pub boundary: Rect,
    pub collector: Rect,
    pub base: Rect,
    pub emitter_metal1: Rect,
    pub emitter_metal2: Rect,
    pub ring_bottom: Rect,
    pub ring_top: Rect,
    pub ring_inner: Rect,
}

impl HbtUnit {
    pub fn new(leaf: &Leaf) -> Result<HbtUnit, String> {
        if leaf.model != "npn13G2" {
            return Err(format!("leaf {} is a {}, not an npn13G2", leaf.name, leaf.model));
        }
        let ring: Vec<Rect> = leaf.terminal("bn").shapes.iter().filter(|s| s.layer == ACTIV).map(|s| s.rect).collect();
        let bottom = *ring.iter().min_by_key(|r| r.y0).ok_or_else(|| format!("leaf {}: bn has no Activ ring", leaf.name))?;
        let top = *ring.iter().max_by_key(|r| r.y1).expect("ring has a bottom");
        let outer = ring.iter().fold(bottom, |acc, r| acc.union(r));
        let width = bottom.height();
        if top.height() != width || bottom.width() != outer.width() || top.width() != outer.width() {
            return Err(format!("leaf {}: bn is not a ring of one width", leaf.name));
        }
        Ok(HbtUnit {
            leaf: leaf.name.clone(),
            boundary: leaf.boundary,
            collector: leaf.shape_on("c", METAL1)?,
            base: leaf.shape_on("b", METAL1)?,
            emitter_metal1: leaf.shape_on("e", METAL1)?,
            emitter_metal2: leaf.shape_on("e", METAL2)?,
            ring_bottom: bottom,
            ring_top: top,
            ring_inner: outer.shrink(width),
        })
    }

    /// Contact the unit's own ring and cover it with Metal1 out to the boundary
    ///
    /// Neighbouring slots abut, so their Metal1 joins into one VSS mesh.
    pub fn tie(&self, library: &mut Library) -> String {
        let name = format!("{}_tie", self.leaf);
        let mut cell = Cell::new(&name);
        let (b, i) = (self.boundary, self.ring_inner);
        cell.rect(METAL1, Rect::new(b.x0, b.y0, b.x1, i.y0));
        cell.rect(METAL1, Rect::new(b.x0, i.y1, b.x1, b.y1));
        cell.rect(METAL1, Rect::new(b.x0, i.y0, i.x0, i.y1));
        cell.rect(METAL1, Rect::new(i.x1, i.y0, b.x1, i.y1));
        for side in [self.ring_bottom, self.ring_top] {
            let grid = CutGrid::fill(side, CNT_A, CNT_B, CNT_C, GRID).expect("a ring side holds a row of contacts");
            cell.cuts(library, CONT, &grid);
        }
        library.add(cell.finish());
        name
    }
}
