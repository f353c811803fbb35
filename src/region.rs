//! Merged shapes of one layer and their connected pieces

use crate::geom::Rect;
use std::collections::HashMap;

/// One horizontal band of a region, its spans disjoint and sorted
struct Band {
    y0: i32,
    y1: i32,
    spans: Vec<(i32, i32)>,
    pieces: Vec<usize>,
}

/// The union of a set of boxes, cut into bands at every distinct y
///
/// Spans that touch or overlap within a band are one span. Spans of neighbouring bands
/// belong to one piece when they share an edge of some length, so boxes that meet only
/// at a corner stay apart.
pub struct Region {
    bands: Vec<Band>,
    pieces: usize,
}

/// Merge sorted intervals that touch or overlap
fn merge_spans(mut spans: Vec<(i32, i32)>) -> Vec<(i32, i32)> {
    spans.sort_unstable();
    let mut merged: Vec<(i32, i32)> = Vec::with_capacity(spans.len());
    for (x0, x1) in spans {
        match merged.last_mut() {
            Some(last) if x0 <= last.1 => last.1 = last.1.max(x1),
            _ => merged.push((x0, x1)),
        }
    }
    merged
}

fn find(parent: &mut [usize], mut node: usize) -> usize {
    while parent[node] != node {
        parent[node] = parent[parent[node]];
        node = parent[node];
    }
    node
}

impl Region {
    pub fn new(rects: &[Rect]) -> Region {
        let boxes: Vec<&Rect> = rects.iter().filter(|r| r.width() > 0 && r.height() > 0).collect();
        let mut ys: Vec<i32> = boxes.iter().flat_map(|r| [r.y0, r.y1]).collect();
        ys.sort_unstable();
        ys.dedup();

        // Sweep upwards, keeping the boxes that span each band
        let mut by_bottom: Vec<&Rect> = boxes.clone();
        by_bottom.sort_by_key(|r| r.y0);
        let mut next = 0;
        let mut active: Vec<&Rect> = Vec::new();
        let mut bands = Vec::new();
        for pair in ys.windows(2) {
            let (y0, y1) = (pair[0], pair[1]);
            active.retain(|r| r.y1 > y0);
            while next < by_bottom.len() && by_bottom[next].y0 <= y0 {
                active.push(by_bottom[next]);
                next += 1;
            }
            let spans = merge_spans(active.iter().map(|r| (r.x0, r.x1)).collect());
            if !spans.is_empty() {
                bands.push(Band { y0, y1, pieces: Vec::new(), spans });
            }
        }

        // Join spans that share an edge with a span of the band below
        let offsets: Vec<usize> = bands
            .iter()
            .scan(0, |total, band| {
                let start = *total;
                *total += band.spans.len();
                Some(start)
            })
            .collect();
        let count = bands.iter().map(|b| b.spans.len()).sum();
        let mut parent: Vec<usize> = (0..count).collect();
        for i in 1..bands.len() {
            let (below, above) = (&bands[i - 1], &bands[i]);
            if below.y1 != above.y0 {
                continue;
            }
            let (mut a, mut b) = (0, 0);
            while a < below.spans.len() && b < above.spans.len() {
                let (lower, upper) = (below.spans[a], above.spans[b]);
                if lower.0 < upper.1 && upper.0 < lower.1 {
                    let (p, q) = (find(&mut parent, offsets[i - 1] + a), find(&mut parent, offsets[i] + b));
                    parent[p] = q;
                }
                if lower.1 <= upper.1 {
                    a += 1;
                } else {
                    b += 1;
                }
            }
        }

        // Number the pieces from the bottom up
        let mut numbers: HashMap<usize, usize> = HashMap::new();
        for (i, band) in bands.iter_mut().enumerate() {
            band.pieces = (0..band.spans.len())
                .map(|k| {
                    let root = find(&mut parent, offsets[i] + k);
                    let fresh = numbers.len();
                    *numbers.entry(root).or_insert(fresh)
                })
                .collect();
        }
        Region { bands, pieces: numbers.len() }
    }

    /// Number of separate pieces
    pub fn pieces(&self) -> usize {
        self.pieces
    }

    /// The piece under a point, its edges included
    pub fn piece_at(&self, x: i32, y: i32) -> Option<usize> {
        self.bands
            .iter()
            .filter(|band| band.y0 <= y && y <= band.y1)
            .flat_map(|band| band.spans.iter().zip(&band.pieces))
            .find(|((x0, x1), _)| *x0 <= x && x <= *x1)
            .map(|(_, &piece)| piece)
    }

    /// Boxes that cover the chosen pieces exactly, spans of equal width stacked into one
    pub fn rects(&self, chosen: impl Fn(usize) -> bool) -> Vec<Rect> {
        let mut done = Vec::new();
        let mut open: HashMap<(i32, i32), Rect> = HashMap::new();
        for band in &self.bands {
            let mut kept: HashMap<(i32, i32), Rect> = HashMap::new();
            for (&(x0, x1), &piece) in band.spans.iter().zip(&band.pieces) {
                if !chosen(piece) {
                    continue;
                }
                let rect = match open.remove(&(x0, x1)) {
                    Some(below) if below.y1 == band.y0 => Rect::new(x0, below.y0, x1, band.y1),
                    Some(below) => {
                        done.push(below);
                        Rect::new(x0, band.y0, x1, band.y1)
                    }
                    None => Rect::new(x0, band.y0, x1, band.y1),
                };
                kept.insert((x0, x1), rect);
            }
            done.extend(open.into_values());
            open = kept;
        }
        done.extend(open.into_values());
        done.sort_by_key(|r| (r.y0, r.x0, r.y1, r.x1));
        done
    }

    /// Area covered, in nm2
    pub fn area_nm2(&self) -> i64 {
        self.bands
            .iter()
            .map(|band| band.spans.iter().map(|(x0, x1)| (x1 - x0) as i64).sum::<i64>() * (band.y1 - band.y0) as i64)
            .sum()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn overlapping_boxes_merge_into_one_piece() {
        let region = Region::new(&[Rect::new(0, 0, 100, 10), Rect::new(40, 0, 60, 100), Rect::new(0, 90, 100, 100)]);
        assert_eq!(region.pieces(), 1);
        assert_eq!(region.area_nm2(), 100 * 10 * 2 + 20 * 80);
        assert_eq!(region.rects(|_| true).len(), 3);
    }

    #[test]
    fn boxes_that_share_an_edge_join_and_corners_do_not() {
        let region = Region::new(&[Rect::new(0, 0, 10, 10), Rect::new(10, 0, 20, 10), Rect::new(20, 10, 30, 20)]);
        assert_eq!(region.pieces(), 2);
        assert_eq!(region.piece_at(5, 5), region.piece_at(15, 5));
        assert_ne!(region.piece_at(15, 5), region.piece_at(25, 15));
        assert_eq!(region.rects(|p| Some(p) == region.piece_at(0, 0)), [Rect::new(0, 0, 20, 10)]);
    }

    #[test]
    fn stacked_spans_of_equal_width_are_one_box() {
        let region = Region::new(&[Rect::new(0, 0, 10, 50), Rect::new(20, 10, 30, 20), Rect::new(20, 30, 30, 40)]);
        let rects = region.rects(|_| true);
        assert!(rects.contains(&Rect::new(0, 0, 10, 50)), "{rects:?}");
        assert_eq!(rects.len(), 3);
    }

    #[test]
    fn a_point_off_every_box_has_no_piece() {
        let region = Region::new(&[Rect::new(0, 0, 10, 10)]);
        assert_eq!(region.piece_at(10, 10), Some(0));
        assert_eq!(region.piece_at(11, 5), None);
        assert_eq!(Region::new(&[]).pieces(), 0);
    }
}
