use std::collections::{BTreeMap, BTreeSet};

use crate::common::{check_axis, Table};

/// Bilinear lookup in the manner of OpenSTA: a point outside an axis is
/// extrapolated from that axis's end interval. A scalar table gives its
/// value, and any other table that fails [`Table::check`] gives NaN.
pub fn interpolate(table: &Table, x: f64, y: f64) -> f64 {
    if table.is_scalar() {
        return table.values[0][0];
    }
    if table.check().is_err() {
        return f64::NAN;
    }

    let i = interval(&table.index_1, x);
    let j = interval(&table.index_2, y);
    let dx = (x - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i]);
    let dy = (y - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j]);
    let v = &table.values;

    (1.0 - dx) * (1.0 - dy) * v[i][j]
        + dx * (1.0 - dy) * v[i + 1][j]
        + dx * dy * v[i + 1][j + 1]
        + (1.0 - dx) * dy * v[i][j + 1]
}

fn interval(index: &[f64], value: f64) -> usize {
    let last = index.len() - 1;
    if value <= index[0] {
        0
    } else if value >= index[last] {
        last - 1
    } else {
        index.partition_point(|&v| v <= value) - 1
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Limits {
    /// percent of the probe value
    pub pct: f64,
    /// seconds
    pub abs: f64,
    pub rounds: usize,
    /// per axis
    pub max_points: usize,
    pub slope_ratio: f64,
}

impl Limits {
    pub fn project() -> Limits {
        Limits { pct: 2.0, abs: 0.8e-12, rounds: 3, max_points: 12, slope_ratio: 2.0 }
    }

    fn check(&self) -> Result<(), String> {
        if !(self.pct.is_finite() && self.pct >= 0.0) {
            return Err(format!("tolerance of {} % is not usable", self.pct));
        }
        if !(self.abs.is_finite() && self.abs >= 0.0) {
            return Err(format!("tolerance of {:e} s is not usable", self.abs));
        }
        if self.rounds == 0 {
            return Err("at least one refinement round is needed".to_string());
        }
        if self.max_points < 2 {
            return Err(format!("an axis limit of {} points is below 2", self.max_points));
        }
        if !(self.slope_ratio.is_finite() && self.slope_ratio >= 1.0) {
            return Err(format!("slope ratio {} is not usable", self.slope_ratio));
        }
        Ok(())
    }

    fn tolerance(&self, probe: f64) -> f64 {
        (self.pct * probe.abs() / 100.0).max(self.abs)
    }

    fn misses(&self, probe: f64, table: f64) -> bool {
        (probe - table).abs() > self.tolerance(probe)
    }
}

/// A point passes within this percentage of ngspice or this many seconds, whichever is larger.
pub const LIMIT_PCT: f64 = 5.0;
pub const LIMIT_ABS: f64 = 2e-12;

pub fn within(table: f64, measured: f64) -> bool {
    (table - measured).abs() <= (LIMIT_PCT / 100.0 * measured.abs()).max(LIMIT_ABS)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub quantity: usize,
    pub x: f64,
    pub y: f64,
    /// interpolated from the grid
    pub table: f64,
    /// simulated
    pub probe: f64,
    pub error_pct: f64,
    pub error_abs: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Refined {
    /// one per quantity, on the final grid
    pub tables: Vec<Table>,
    /// simulated points off the final grid
    pub probes: Vec<(f64, f64)>,
    /// simulated points off the final grid that miss the final tables
    pub misses: Vec<Miss>,
    /// every simulated point off the final grid and quantity, judged against the final tables
    pub judged: Vec<Miss>,
    pub rounds: usize,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Stage {
    /// new grid points and the centres of new cells
    Base,
    /// edge midpoints that the centres and the grid call for
    Edges,
    /// quarter points of bent intervals whose edge midpoint strays from the grid
    Quarters,
    /// the last pass over the intervals just made, which adds nothing
    FinalCentres,
    FinalEdges,
    Done,
}

/// An edge midpoint is probed where the curvature seen on the grid would put its interpolation
/// error above this share of the aim.
const EDGE_SHARE: f64 = 0.5;

#[derive(Debug, Clone, Copy)]
struct Probe {
    x: f64,
    y: f64,
    add_1: Option<f64>,
    add_2: Option<f64>,
}

type Key = (u64, u64);

fn key(x: f64, y: f64) -> Key {
    // adding zero folds -0.0 into 0.0
    ((x + 0.0).to_bits(), (y + 0.0).to_bits())
}

fn midpoint(low: f64, high: f64) -> f64 {
    (low + high) / 2.0
}

/// Quarter points are taken as midpoints of the halves, so they coincide
/// exactly with the midpoint probes of a later round and are not simulated twice.
fn quarters(low: f64, high: f64) -> (f64, f64) {
    let mid = midpoint(low, high);
    (midpoint(low, mid), midpoint(mid, high))
}

fn is_new_interval(previous: &[f64], low: f64, high: f64) -> bool {
    !previous.windows(2).any(|pair| pair[0] == low && pair[1] == high)
}

fn is_new_line(previous: &[f64], value: f64) -> bool {
    !previous.contains(&value)
}

fn slopes_differ(left: f64, right: f64, ratio: f64) -> bool {
    if left == 0.0 && right == 0.0 {
        return false;
    }
    if left == 0.0 || right == 0.0 || (left > 0.0) != (right > 0.0) {
        return true;
    }
    let (small, large) = if left.abs() < right.abs() { (left.abs(), right.abs()) } else { (right.abs(), left.abs()) };
    large / small > ratio
}

// intervals next to a slope change, with the lines of the other axis where it shows
fn bent_intervals(index: &[f64], lines: usize, value: impl Fn(usize, usize) -> f64, ratio: f64) -> Vec<Vec<bool>> {
    let mut bent = vec![vec![false; lines]; index.len() - 1];
    for line in 0..lines {
        for i in 1..index.len() - 1 {
            let left = (value(i, line) - value(i - 1, line)) / (index[i] - index[i - 1]);
            let right = (value(i + 1, line) - value(i, line)) / (index[i + 1] - index[i]);
            if slopes_differ(left, right, ratio) {
                bent[i - 1][line] = true;
                bent[i][line] = true;
            }
        }
    }
    bent
}

/// Grid refinement for one arc, run as a state machine so that the caller
/// can batch the points of many arcs into one simulation per step.
#[derive(Debug, Clone)]
pub struct Refiner {
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    previous_1: Vec<f64>,
    previous_2: Vec<f64>,
    quantities: usize,
    limits: Limits,
    known: BTreeMap<Key, Vec<f64>>,
    batch: Vec<(f64, f64)>,
    probes: Vec<Probe>,
    misses: Vec<Miss>,
    rounds: usize,
    stage: Stage,
    fault: Option<String>,
}

impl Refiner {
    /// An unusable grid or limit is held and returned by every later call.
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, quantities: usize, limits: Limits) -> Refiner {
        let mut refiner = Refiner {
            index_1,
            index_2,
            previous_1: Vec::new(),
            previous_2: Vec::new(),
            quantities,
            limits,
            known: BTreeMap::new(),
            batch: Vec::new(),
            probes: Vec::new(),
            misses: Vec::new(),
            rounds: 0,
            stage: Stage::Base,
            fault: None,
        };

        if let Err(message) = refiner.check_setup() {
            refiner.fault = Some(message);
            return refiner;
        }

        refiner.start_pass(Stage::Base);
        refiner
    }

    fn check_setup(&self) -> Result<(), String> {
        check_axis("index_1", &self.index_1)?;
        check_axis("index_2", &self.index_2)?;
        self.limits.check()?;
        if self.quantities == 0 {
            return Err("no quantities to refine".to_string());
        }
        for (name, index) in [("index_1", &self.index_1), ("index_2", &self.index_2)] {
            if index.len() > self.limits.max_points {
                return Err(format!(
                    "{name} starts with {} points, above the limit of {}",
                    index.len(),
                    self.limits.max_points
                ));
            }
        }
        Ok(())
    }

    pub fn wanted(&self) -> Vec<(f64, f64)> {
        if self.fault.is_some() {
            return Vec::new();
        }
        self.batch.iter().copied().filter(|&(x, y)| !self.known.contains_key(&key(x, y))).collect()
    }

    pub fn supply(&mut self, x: f64, y: f64, values: Vec<f64>) -> Result<(), String> {
        self.fault()?;

        let point = key(x, y);
        if !self.batch.iter().any(|&(bx, by)| key(bx, by) == point) {
            return Err(format!("point ({x:e}, {y:e}) was not asked for"));
        }
        if self.known.contains_key(&point) {
            return Err(format!("point ({x:e}, {y:e}) was supplied twice"));
        }
        if values.len() != self.quantities {
            return Err(format!(
                "point ({x:e}, {y:e}) came with {} values, {} expected",
                values.len(),
                self.quantities
            ));
        }
        if let Some(q) = values.iter().position(|v| !v.is_finite()) {
            return Err(format!("quantity {q} at ({x:e}, {y:e}) is {}", values[q]));
        }

        self.known.insert(point, values);
        Ok(())
    }

    pub fn advance(&mut self) -> Result<(), String> {
        self.fault()?;
        if self.stage == Stage::Done {
            return Err("refinement is already finished".to_string());
        }

        let missing = self.wanted();
        if let Some(&(x, y)) = missing.first() {
            return Err(format!("{} wanted point(s) not supplied, the first is ({x:e}, {y:e})", missing.len()));
        }

        self.step()?;

        // move on until a simulation is needed
        while self.stage != Stage::Done && self.wanted().is_empty() {
            self.step()?;
        }
        Ok(())
    }

    pub fn finished(&self) -> bool {
        self.fault.is_none() && self.stage == Stage::Done
    }

    pub fn result(&self) -> Result<Refined, String> {
        self.fault()?;
        if self.stage != Stage::Done {
            return Err("refinement is not finished".to_string());
        }

        let tables = self.grid_tables()?;

        let mut probes: Vec<(f64, f64)> = self
            .known
            .keys()
            .map(|&(x, y)| (f64::from_bits(x), f64::from_bits(y)))
            .filter(|(x, y)| !(self.index_1.contains(x) && self.index_2.contains(y)))
            .collect();
        probes.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.total_cmp(&b.1)));

        Ok(Refined { tables, probes, misses: self.misses.clone(), judged: self.judged()?, rounds: self.rounds })
    }

    fn fault(&self) -> Result<(), String> {
        match &self.fault {
            Some(message) => Err(message.clone()),
            None => Ok(()),
        }
    }

    fn step(&mut self) -> Result<(), String> {
        match self.stage {
            Stage::Base | Stage::FinalCentres => {
                let edges = self.edge_probes()?;
                self.add_probes(edges);
                self.stage = if self.stage == Stage::Base { Stage::Edges } else { Stage::FinalEdges };
            }
            Stage::Edges => {
                let quarters = self.quarter_probes()?;
                self.add_probes(quarters);
                self.stage = Stage::Quarters;
            }
            Stage::Quarters => self.judge()?,
            Stage::FinalEdges => {
                self.misses = self.final_misses()?;
                self.stage = Stage::Done;
            }
            Stage::Done => {}
        }
        Ok(())
    }

    fn add_probes(&mut self, probes: Vec<Probe>) {
        let points: Vec<(f64, f64)> = probes.iter().map(|p| (p.x, p.y)).collect();
        self.probes.extend(probes);
        self.set_batch(points);
    }

    /// New grid points and the centre of every new cell, the first batch of a round (`Base`) or
    /// of the final pass (`FinalCentres`); the edges follow once these are known.
    fn start_pass(&mut self, stage: Stage) {
        self.probes = self.centre_probes();
        let mut points = self.grid_points();
        points.extend(self.probes.iter().map(|p| (p.x, p.y)));
        self.set_batch(points);
        self.stage = stage;
    }

    fn set_batch(&mut self, mut points: Vec<(f64, f64)>) {
        points.retain(|&(x, y)| !self.known.contains_key(&key(x, y)));
        points.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.total_cmp(&b.1)));
        points.dedup_by(|a, b| key(a.0, a.1) == key(b.0, b.1));
        self.batch = points;
    }

    fn grid_points(&self) -> Vec<(f64, f64)> {
        self.index_1.iter().flat_map(|&x| self.index_2.iter().map(move |&y| (x, y))).collect()
    }

    fn grid_tables(&self) -> Result<Vec<Table>, String> {
        let mut tables = Vec::with_capacity(self.quantities);
        for q in 0..self.quantities {
            let mut values = Vec::with_capacity(self.index_1.len());
            for &x in &self.index_1 {
                let mut row = Vec::with_capacity(self.index_2.len());
                for &y in &self.index_2 {
                    let entry =
                        self.known.get(&key(x, y)).ok_or_else(|| format!("grid point ({x:e}, {y:e}) has no value"))?;
                    row.push(entry[q]);
                }
                values.push(row);
            }
            let table = Table { index_1: self.index_1.clone(), index_2: self.index_2.clone(), values };
            table.check()?;
            tables.push(table);
        }
        Ok(tables)
    }

    // centres of new cells
    fn centre_probes(&self) -> Vec<Probe> {
        let mut probes = Vec::new();
        for pair_1 in self.index_1.windows(2) {
            let new_1 = is_new_interval(&self.previous_1, pair_1[0], pair_1[1]);
            let x = midpoint(pair_1[0], pair_1[1]);
            for pair_2 in self.index_2.windows(2) {
                if new_1 || is_new_interval(&self.previous_2, pair_2[0], pair_2[1]) {
                    let y = midpoint(pair_2[0], pair_2[1]);
                    probes.push(Probe { x, y, add_1: Some(x), add_2: Some(y) });
                }
            }
        }

        probes
    }

    /// Midpoints of new edges where a cell beside the edge missed the aim at its centre, where
    /// the slopes on either side of an end of the edge differ by more than the slope ratio, or
    /// where the change of slope along the line predicts a midpoint error above `EDGE_SHARE` of
    /// the aim. An axis of two points shows no curvature, so each of its new edges is probed.
    /// Centres alone would miss curvatures of opposite sign along the two axes, which cancel
    /// at the centre and not at the edges.
    fn edge_probes(&self) -> Result<Vec<Probe>, String> {
        let tables = self.grid_tables()?;
        let missed = self.missed_cells(&tables);
        let ratio = self.limits.slope_ratio;
        let (n1, n2) = (self.index_1.len(), self.index_2.len());
        let mut probes = Vec::new();

        // along index_1, interval i on line j, between cells (i, j - 1) and (i, j)
        for i in 0..n1 - 1 {
            let new = is_new_interval(&self.previous_1, self.index_1[i], self.index_1[i + 1]);
            for j in 0..n2 {
                if !(new || is_new_line(&self.previous_2, self.index_2[j])) {
                    continue;
                }
                let beside = (j > 0 && missed.contains(&(i, j - 1))) || (j + 1 < n2 && missed.contains(&(i, j)));
                let curved = tables.iter().any(|table| {
                    let line: Vec<f64> = (0..n1).map(|k| table.values[k][j]).collect();
                    self.curved(&self.index_1, &line, i, ratio)
                });
                if beside || curved {
                    let x = midpoint(self.index_1[i], self.index_1[i + 1]);
                    probes.push(Probe { x, y: self.index_2[j], add_1: Some(x), add_2: None });
                }
            }
        }

        // along index_2, interval j on line i, between cells (i - 1, j) and (i, j)
        for j in 0..n2 - 1 {
            let new = is_new_interval(&self.previous_2, self.index_2[j], self.index_2[j + 1]);
            for i in 0..n1 {
                if !(new || is_new_line(&self.previous_1, self.index_1[i])) {
                    continue;
                }
                let beside = (i > 0 && missed.contains(&(i - 1, j))) || (i + 1 < n1 && missed.contains(&(i, j)));
                let curved = tables.iter().any(|table| self.curved(&self.index_2, &table.values[i], j, ratio));
                if beside || curved {
                    let y = midpoint(self.index_2[j], self.index_2[j + 1]);
                    probes.push(Probe { x: self.index_1[i], y, add_1: None, add_2: Some(y) });
                }
            }
        }
        Ok(probes)
    }

    /// Whether interval `i` of a line bends, or its slopes predict a midpoint error above
    /// `EDGE_SHARE` of the aim. For a parabola through three grid points the midpoint error of
    /// an interval of width h is the change of slope over the span of the two intervals times h²/4.
    fn curved(&self, index: &[f64], line: &[f64], i: usize, ratio: f64) -> bool {
        if index.len() < 3 {
            return true;
        }
        let slope = |k: usize| (line[k + 1] - line[k]) / (index[k + 1] - index[k]);
        let width = index[i + 1] - index[i];
        let middle = (line[i] + line[i + 1]) / 2.0;
        [i, i + 1].into_iter().filter(|&node| node >= 1 && node + 1 < index.len()).any(|node| {
            let (left, right) = (slope(node - 1), slope(node));
            let predicted = (right - left).abs() / (index[node + 1] - index[node - 1]) * width * width / 4.0;
            slopes_differ(left, right, ratio) || predicted > EDGE_SHARE * self.limits.tolerance(middle)
        })
    }

    /// Cells whose centre misses the aim against the grid in any quantity, or was not simulated.
    fn missed_cells(&self, tables: &[Table]) -> BTreeSet<(usize, usize)> {
        let mut missed = BTreeSet::new();
        for i in 0..self.index_1.len() - 1 {
            let x = midpoint(self.index_1[i], self.index_1[i + 1]);
            for j in 0..self.index_2.len() - 1 {
                let y = midpoint(self.index_2[j], self.index_2[j + 1]);
                // a centre not simulated counts as missed, so its edges are probed
                let Some(values) = self.known.get(&key(x, y)) else {
                    missed.insert((i, j));
                    continue;
                };
                if tables.iter().zip(values).any(|(table, &value)| self.limits.misses(value, interpolate(table, x, y)))
                {
                    missed.insert((i, j));
                }
            }
        }
        missed
    }

    /// Quarter points of bent intervals on new edges, on the lines where the bend shows and its
    /// edge midpoint lies more than `EDGE_SHARE` of the aim off the grid. A single kink inside an
    /// interval is off the chord by at most twice what the midpoint is, so a quieter midpoint
    /// leaves the kink within the aim.
    fn quarter_probes(&self) -> Result<Vec<Probe>, String> {
        let tables = self.grid_tables()?;
        let ratio = self.limits.slope_ratio;
        let mut bent_1 = vec![vec![false; self.index_2.len()]; self.index_1.len() - 1];
        let mut bent_2 = vec![vec![false; self.index_1.len()]; self.index_2.len() - 1];
        for table in &tables {
            let values = &table.values;
            let along_1 = bent_intervals(&self.index_1, self.index_2.len(), |i, j| values[i][j], ratio);
            let along_2 = bent_intervals(&self.index_2, self.index_1.len(), |j, i| values[i][j], ratio);
            for (flags, found) in bent_1.iter_mut().zip(along_1) {
                flags.iter_mut().zip(found).for_each(|(flag, bent)| *flag |= bent);
            }
            for (flags, found) in bent_2.iter_mut().zip(along_2) {
                flags.iter_mut().zip(found).for_each(|(flag, bent)| *flag |= bent);
            }
        }

        // an edge midpoint not simulated counts as straying
        let strays = |(x, y): (f64, f64), (low_x, low_y): (f64, f64), (high_x, high_y): (f64, f64)| {
            let Some(values) = self.known.get(&key(x, y)) else {
                return true;
            };
            tables.iter().zip(values).any(|(table, &value)| {
                let low = interpolate(table, low_x, low_y);
                let high = interpolate(table, high_x, high_y);
                (value - (low + high) / 2.0).abs() > EDGE_SHARE * self.limits.tolerance(value)
            })
        };

        let mut probes = Vec::new();

        for (pair, lines) in self.index_1.windows(2).zip(&bent_1) {
            let new = is_new_interval(&self.previous_1, pair[0], pair[1]);
            let (low, high) = quarters(pair[0], pair[1]);
            let mid = midpoint(pair[0], pair[1]);
            for (&y, _) in self.index_2.iter().zip(lines).filter(|(_, &bent)| bent) {
                if (new || is_new_line(&self.previous_2, y)) && strays((mid, y), (pair[0], y), (pair[1], y)) {
                    for x in [low, high] {
                        probes.push(Probe { x, y, add_1: Some(x), add_2: None });
                    }
                }
            }
        }

        for (pair, lines) in self.index_2.windows(2).zip(&bent_2) {
            let new = is_new_interval(&self.previous_2, pair[0], pair[1]);
            let (low, high) = quarters(pair[0], pair[1]);
            let mid = midpoint(pair[0], pair[1]);
            for (&x, _) in self.index_1.iter().zip(lines).filter(|(_, &bent)| bent) {
                if (new || is_new_line(&self.previous_1, x)) && strays((x, mid), (x, pair[0]), (x, pair[1])) {
                    for y in [low, high] {
                        probes.push(Probe { x, y, add_1: None, add_2: Some(y) });
                    }
                }
            }
        }

        Ok(probes)
    }

    fn judge(&mut self) -> Result<(), String> {
        let tables = self.grid_tables()?;
        // candidate index points with their worst error over tolerance
        let mut wanted_1: BTreeMap<u64, (f64, f64)> = BTreeMap::new();
        let mut wanted_2: BTreeMap<u64, (f64, f64)> = BTreeMap::new();

        for probe in &self.probes {
            let values = self
                .known
                .get(&key(probe.x, probe.y))
                .ok_or_else(|| format!("probe ({:e}, {:e}) has no value", probe.x, probe.y))?;
            for (q, table) in tables.iter().enumerate() {
                let simulated = values[q];
                let interpolated = interpolate(table, probe.x, probe.y);
                if !self.limits.misses(simulated, interpolated) {
                    continue;
                }

                let error = (simulated - interpolated).abs();
                let severity = error / self.limits.tolerance(simulated);
                let (add_1, add_2) = self.centre_axes(probe, q, simulated);
                for (add, wanted) in [(add_1, &mut wanted_1), (add_2, &mut wanted_2)] {
                    if let Some(point) = add {
                        let entry = wanted.entry(point.to_bits()).or_insert((point, severity));
                        entry.1 = entry.1.max(severity);
                    }
                }
            }
        }
        self.rounds += 1;

        let (added_1, dropped_1) = Self::admit(&self.index_1, wanted_1, self.limits.max_points);
        let (added_2, dropped_2) = Self::admit(&self.index_2, wanted_2, self.limits.max_points);
        let added = !added_1.is_empty() || !added_2.is_empty();

        self.previous_1 = self.index_1.clone();
        self.previous_2 = self.index_2.clone();
        for (index, added) in [(&mut self.index_1, added_1), (&mut self.index_2, added_2)] {
            index.extend(added);
            index.sort_by(f64::total_cmp);
            index.dedup();
        }

        if added && !dropped_1 && !dropped_2 && self.rounds < self.limits.rounds {
            self.start_pass(Stage::Base);
        } else if added {
            // one more pass probes the intervals just made, and adds nothing
            self.start_pass(Stage::FinalCentres);
        } else {
            self.misses = self.final_misses()?;
            self.probes.clear();
            self.stage = Stage::Done;
        }
        Ok(())
    }

    /// A missed cell centre adds only the axis whose edge probes explain it: with the index_1
    /// midpoint added, the centre is read between the two edge probes at that midpoint, and
    /// likewise for index_2. Both are added where neither explains it.
    fn centre_axes(&self, probe: &Probe, q: usize, simulated: f64) -> (Option<f64>, Option<f64>) {
        let (Some(x), Some(y)) = (probe.add_1, probe.add_2) else {
            return (probe.add_1, probe.add_2);
        };
        let bracket = |index: &[f64], value: f64| -> Option<(f64, f64)> {
            index.windows(2).find(|pair| pair[0] < value && value < pair[1]).map(|pair| (pair[0], pair[1]))
        };
        let value = |a: f64, b: f64| self.known.get(&key(a, b)).map(|values| values[q]);
        let line = |low: f64, high: f64, at: f64, v_low: f64, v_high: f64| {
            v_low + (v_high - v_low) * (at - low) / (high - low)
        };

        if let Some((low, high)) = bracket(&self.index_2, y) {
            if let (Some(v_low), Some(v_high)) = (value(x, low), value(x, high)) {
                if !self.limits.misses(simulated, line(low, high, y, v_low, v_high)) {
                    return (Some(x), None);
                }
            }
        }
        if let Some((low, high)) = bracket(&self.index_1, x) {
            if let (Some(v_low), Some(v_high)) = (value(low, y), value(high, y)) {
                if !self.limits.misses(simulated, line(low, high, x, v_low, v_high)) {
                    return (None, Some(y));
                }
            }
        }
        (Some(x), Some(y))
    }

    /// Every simulated point off the final grid, judged against the final tables.
    fn judged(&self) -> Result<Vec<Miss>, String> {
        let tables = self.grid_tables()?;
        let mut judged = Vec::new();
        for (&(xb, yb), values) in &self.known {
            let (x, y) = (f64::from_bits(xb), f64::from_bits(yb));
            if self.index_1.contains(&x) && self.index_2.contains(&y) {
                continue;
            }
            for (q, table) in tables.iter().enumerate() {
                let simulated = values[q];
                let interpolated = interpolate(table, x, y);
                let error = (simulated - interpolated).abs();
                judged.push(Miss {
                    quantity: q,
                    x,
                    y,
                    table: interpolated,
                    probe: simulated,
                    error_pct: if simulated == 0.0 { f64::INFINITY } else { 100.0 * error / simulated.abs() },
                    error_abs: error,
                });
            }
        }
        Ok(judged)
    }

    /// The judged points that miss the aim.
    fn final_misses(&self) -> Result<Vec<Miss>, String> {
        Ok(self.judged()?.into_iter().filter(|miss| self.limits.misses(miss.probe, miss.table)).collect())
    }

    /// Takes candidate points worst first until the axis is full and tells
    /// whether any were left out.
    fn admit(index: &[f64], wanted: BTreeMap<u64, (f64, f64)>, max_points: usize) -> (Vec<f64>, bool) {
        let mut candidates: Vec<(f64, f64)> =
            wanted.into_values().filter(|(point, _)| !index.contains(point)).collect();
        candidates.sort_by(|a, b| b.1.total_cmp(&a.1).then(a.0.total_cmp(&b.0)));

        let room = max_points.saturating_sub(index.len());
        let dropped = candidates.len() > room;
        candidates.truncate(room);
        (candidates.into_iter().map(|(point, _)| point).collect(), dropped)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn scalar_table_gives_its_value_anywhere() {
        let scalar = Table::scalar(0.0);
        for (x, y) in [(0.0, 0.0), (1e-9, 5e-15), (-1.0, 1e3)] {
            assert_eq!(interpolate(&scalar, x, y), 0.0);
        }
        assert_eq!(interpolate(&Table::scalar(2e-12), 1e-9, 5e-15), 2e-12);
        assert!(scalar.check().is_err(), "a scalar is no two-dimensional table");
    }
    use std::collections::BTreeSet;

    const NS: f64 = 1e-9;
    const PF: f64 = 1e-12;
    const PS: f64 = 1e-12;

    fn close(actual: f64, expected: f64) {
        assert!((actual - expected).abs() <= 1e-12 * expected.abs().max(1.0), "{actual} is not {expected}");
    }

    fn sample() -> Table {
        Table {
            index_1: vec![1.0, 2.0, 4.0],
            index_2: vec![10.0, 20.0, 40.0],
            values: vec![vec![1.0, 3.0, 4.0], vec![2.0, 7.0, 9.0], vec![5.0, 6.0, 12.0]],
        }
    }

    #[test]
    fn interpolates_inside_cells() {
        let table = sample();
        table.check().unwrap();

        // first cell, corners 1, 2, 3, 7
        close(interpolate(&table, 1.5, 15.0), 3.25);
        close(interpolate(&table, 1.25, 12.5), 1.9375);

        // last interval of both axes, corners 7, 6, 9, 12
        close(interpolate(&table, 3.0, 30.0), 8.5);
        close(interpolate(&table, 3.5, 25.0), 7.5);

        // last interval of index_1, first of index_2
        close(interpolate(&table, 3.0, 15.0), 5.0);
    }

    #[test]
    fn grid_lines_return_entries() {
        let table = sample();
        for (i, &x) in table.index_1.iter().enumerate() {
            for (j, &y) in table.index_2.iter().enumerate() {
                assert_eq!(interpolate(&table, x, y), table.values[i][j]);
            }
        }
        close(interpolate(&table, 2.0, 30.0), 8.0);
        close(interpolate(&table, 3.0, 40.0), 10.5);
    }

    #[test]
    fn extrapolates_from_end_intervals() {
        let table = sample();
        close(interpolate(&table, 0.0, 20.0), -1.0);
        close(interpolate(&table, 6.0, 20.0), 5.0);
        close(interpolate(&table, 2.0, 0.0), -3.0);
        close(interpolate(&table, 2.0, 60.0), 11.0);
        close(interpolate(&table, 0.0, 0.0), 1.0);
    }

    #[test]
    fn garbled_tables_fail() {
        let one_point = Table { index_1: vec![1.0], index_2: vec![10.0, 20.0], values: vec![vec![1.0, 2.0]] };
        assert!(one_point.check().is_err());
        assert!(interpolate(&one_point, 1.0, 15.0).is_nan());

        let mut flat = sample();
        flat.index_2[2] = 20.0;
        assert!(flat.check().is_err());
        assert!(interpolate(&flat, 1.5, 15.0).is_nan());

        let mut falling = sample();
        falling.index_1 = vec![4.0, 2.0, 1.0];
        assert!(falling.check().is_err());

        let mut short_row = sample();
        short_row.values[1].pop();
        assert!(short_row.check().is_err());
        assert!(interpolate(&short_row, 1.5, 15.0).is_nan());

        let mut extra_row = sample();
        extra_row.values.push(vec![1.0, 2.0, 3.0]);
        assert!(extra_row.check().is_err());

        let mut nan_value = sample();
        nan_value.values[2][0] = f64::NAN;
        assert!(nan_value.check().is_err());
        assert!(interpolate(&nan_value, 1.5, 15.0).is_nan());

        let mut nan_index = sample();
        nan_index.index_2[1] = f64::NAN;
        assert!(nan_index.check().is_err());

        let mut infinite = sample();
        infinite.values[0][1] = f64::INFINITY;
        assert!(infinite.check().is_err());
    }

    fn drive(refiner: &mut Refiner, simulate: impl Fn(f64, f64) -> Vec<f64>) -> Vec<Vec<(f64, f64)>> {
        let mut batches = Vec::new();
        for _ in 0..50 {
            if refiner.finished() {
                return batches;
            }
            let points = refiner.wanted();
            assert!(!points.is_empty(), "unfinished refiner wants nothing");
            for &(x, y) in &points {
                refiner.supply(x, y, simulate(x, y)).unwrap();
            }
            batches.push(points);
            refiner.advance().unwrap();
        }
        panic!("refinement did not finish");
    }

    fn supply_batches(
        refiner: &mut Refiner,
        simulate: impl Fn(f64, f64) -> Vec<f64>,
        count: usize,
    ) -> Vec<Vec<(f64, f64)>> {
        let mut batches = Vec::new();
        for _ in 0..count {
            let points = refiner.wanted();
            assert!(!points.is_empty(), "no batch to supply");
            for &(x, y) in &points {
                refiner.supply(x, y, simulate(x, y)).unwrap();
            }
            batches.push(points);
            refiner.advance().unwrap();
        }
        batches
    }

    fn key_set(points: &[(f64, f64)]) -> BTreeSet<Key> {
        points.iter().map(|&(x, y)| key(x, y)).collect()
    }

    fn assert_no_repeats(batches: &[Vec<(f64, f64)>]) {
        let all: Vec<Key> = batches.iter().flatten().map(|&(x, y)| key(x, y)).collect();
        let unique: BTreeSet<Key> = all.iter().copied().collect();
        assert_eq!(all.len(), unique.len(), "a point was asked for twice");
    }

    fn ns(values: &[f64]) -> Vec<f64> {
        values.iter().map(|v| v * NS).collect()
    }

    fn pf(values: &[f64]) -> Vec<f64> {
        values.iter().map(|v| v * PF).collect()
    }

    #[test]
    fn bilinear_needs_no_points() {
        let index_1 = ns(&[0.05, 0.2, 0.6, 1.5]);
        let index_2 = pf(&[0.005, 0.02, 0.08]);
        let simulate = |x: f64, y: f64| {
            vec![20.0 * PS + 0.3 * x + 2000.0 * y + 1e12 * x * y, 15.0 * PS + 0.1 * x + 4000.0 * y + 0.5e12 * x * y]
        };
        let mut refiner = Refiner::new(index_1.clone(), index_2.clone(), 2, Limits::project());
        let batches = drive(&mut refiner, simulate);

        // 12 grid points and 6 centres; the grid shows no curvature, so no edge is probed
        assert_eq!(batches.iter().map(Vec::len).collect::<Vec<_>>(), vec![18]);

        let refined = refiner.result().unwrap();
        assert_eq!(refined.rounds, 1);
        assert!(refined.misses.is_empty());
        assert_eq!(refined.probes.len(), 6);
        for &(x, y) in &refined.probes {
            assert!(!(index_1.contains(&x) && index_2.contains(&y)));
        }
        assert_eq!(refined.tables.len(), 2);
        for (q, table) in refined.tables.iter().enumerate() {
            assert_eq!(table.index_1, index_1);
            assert_eq!(table.index_2, index_2);
            for (i, &x) in index_1.iter().enumerate() {
                for (j, &y) in index_2.iter().enumerate() {
                    assert_eq!(table.values[i][j], simulate(x, y)[q]);
                }
            }
        }
    }

    #[test]
    fn bend_gets_points_near_it() {
        // two planes crossing along x = 0.84 ns - 4000 s/F * y, between 0.52 ns and 0.82 ns
        let index_1 = ns(&[0.05, 0.2, 0.6, 1.5]);
        let index_2 = pf(&[0.005, 0.02, 0.08]);
        let simulate = |x: f64, y: f64| {
            let shallow = 20.0 * PS + 0.1 * x + 1000.0 * y;
            let steep = 20.0 * PS + 0.6 * (x - 0.7 * NS) + 3000.0 * y;
            vec![shallow.max(steep)]
        };
        let mut refiner = Refiner::new(index_1.clone(), index_2.clone(), 1, Limits::project());
        let batches = drive(&mut refiner, simulate);
        assert_no_repeats(&batches);

        let refined = refiner.result().unwrap();
        let table = &refined.tables[0];
        let added: Vec<f64> = table.index_1.iter().copied().filter(|x| !index_1.contains(x)).collect();
        assert!(!added.is_empty());
        for &x in &added {
            assert!(x > 0.2 * NS && x < 1.5 * NS, "added point {x:e} is away from the bend");
        }
        assert!(added.iter().any(|&x| (x - 0.7 * NS).abs() < 0.15 * NS));

        // the refined grid follows the bend where the spec grid did not
        let spec = Table {
            index_1: index_1.clone(),
            index_2: index_2.clone(),
            values: index_1.iter().map(|&x| index_2.iter().map(|&y| simulate(x, y)[0]).collect()).collect(),
        };
        let worst = |table: &Table| {
            let mut worst: f64 = 0.0;
            for k in 0..=100 {
                let y = 0.02 * PF;
                let x = (0.2 + 1.3 * k as f64 / 100.0) * NS;
                worst = worst.max((interpolate(table, x, y) - simulate(x, y)[0]).abs());
            }
            worst
        };
        assert!(worst(table) < worst(&spec) / 2.0);
    }

    #[test]
    fn tolerance_edges() {
        let limits = Limits::project();
        assert!(!limits.misses(100.0, 98.0));
        assert!(limits.misses(100.0, 97.99));
        assert!(!limits.misses(100.0, 102.0));
        assert!(limits.misses(100.0, 102.01));
        assert!(!limits.misses(2.0 * limits.abs, limits.abs));
        assert!(limits.misses(2.0 * limits.abs, 0.99 * limits.abs));
        assert!(!limits.misses(0.0, limits.abs));
        assert!(limits.misses(0.0, -1.01 * limits.abs));
    }

    #[test]
    fn negative_delays_take_the_percentage_of_their_magnitude() {
        let limits = Limits::project();
        let probe = -100.0 * PS;
        assert!(!limits.misses(probe, -98.05 * PS), "2 % of 100 ps is 2 ps, above 0.8 ps");
        assert!(!limits.misses(probe, -101.95 * PS));
        assert!(limits.misses(probe, -97.9 * PS));
        assert!(limits.misses(probe, -102.1 * PS));
    }

    /// Runs a single-cell grid whose simulated values are bilinear except at
    /// one probe point, which is offset from the interpolated value.
    fn one_deviation(
        base: impl Fn(f64, f64) -> Vec<f64>,
        at: (f64, f64),
        quantity: usize,
        offset: impl Fn(f64) -> f64,
    ) -> Refined {
        let index_1 = ns(&[0.1, 1.1]);
        let index_2 = pf(&[0.01, 0.05]);
        let quantities = base(0.0, 0.0).len();
        let mut refiner = Refiner::new(index_1, index_2, quantities, Limits::project());
        drive(&mut refiner, |x, y| {
            let mut values = base(x, y);
            if key(x, y) == key(at.0, at.1) {
                values[quantity] = offset(values[quantity]);
            }
            values
        });
        refiner.result().unwrap()
    }

    #[test]
    fn percent_threshold() {
        // around 1.3 ns, so the 2 % part rules
        let base = |x: f64, y: f64| vec![1.0 * NS + 0.5 * x + 5000.0 * y];
        let at = (midpoint(0.1 * NS, 1.1 * NS), 0.01 * PF);

        // probe p with |p - i| = k * 2 % of p
        let past = one_deviation(base, at, 0, |i| i / (1.0 - 0.02 * 1.001));
        assert_eq!(past.tables[0].index_1, vec![0.1 * NS, at.0, 1.1 * NS]);
        assert_eq!(past.tables[0].index_2, pf(&[0.01, 0.05]));
        assert_eq!(past.rounds, 2);
        assert!(past.misses.is_empty());

        let inside = one_deviation(base, at, 0, |i| i / (1.0 - 0.02 * 0.999));
        assert_eq!(inside.tables[0].index_1, ns(&[0.1, 1.1]));
        assert_eq!(inside.rounds, 1);
        assert!(inside.misses.is_empty());
    }

    #[test]
    fn absolute_threshold_on_any_quantity() {
        // near 10 ps, so the 0.8 ps part rules, and only the second quantity deviates
        let base = |x: f64, y: f64| vec![1.0 * NS + 0.5 * x + 5000.0 * y, 10.0 * PS + 0.01 * x + 100.0 * y];
        let at = (0.1 * NS, midpoint(0.01 * PF, 0.05 * PF));
        let abs = Limits::project().abs;

        let past = one_deviation(base, at, 1, |i| i + 1.001 * abs);
        assert_eq!(past.tables[1].index_1, ns(&[0.1, 1.1]));
        assert_eq!(past.tables[1].index_2, vec![0.01 * PF, at.1, 0.05 * PF]);
        assert_eq!(past.tables[0].index_2, past.tables[1].index_2);
        assert!(past.misses.is_empty());

        let inside = one_deviation(base, at, 1, |i| i + 0.999 * abs);
        assert_eq!(inside.tables[1].index_2, pf(&[0.01, 0.05]));
        assert_eq!(inside.rounds, 1);
    }

    /// Runs a single cell, one round, with a tent of depth `along_1` peaking
    /// on the index_1 midpoint, one of depth `along_2` peaking on the index_2
    /// midpoint, and the centre value moved by `shift`. Returns the batch sizes.
    fn centre_case(along_1: f64, along_2: f64, shift: f64) -> (Refined, Vec<usize>) {
        let index_1 = ns(&[0.1, 1.1]);
        let index_2 = pf(&[0.01, 0.05]);
        let centre = cell_centre();
        let limits = Limits { rounds: 1, ..Limits::project() };
        let mut refiner = Refiner::new(index_1, index_2, 1, limits);
        let batches = drive(&mut refiner, |x, y| {
            let tent_1 = along_1 * (1.0 - (x - centre.0).abs() / (0.5 * NS)).max(0.0);
            let tent_2 = along_2 * (1.0 - (y - centre.1).abs() / (0.02 * PF)).max(0.0);
            let moved = if key(x, y) == key(centre.0, centre.1) { shift } else { 0.0 };
            vec![10.0 * PS + 0.01 * x + 100.0 * y - tent_1 - tent_2 + moved]
        });
        (refiner.result().unwrap(), batches.iter().map(Vec::len).collect())
    }

    fn cell_centre() -> (f64, f64) {
        (midpoint(0.1 * NS, 1.1 * NS), midpoint(0.01 * PF, 0.05 * PF))
    }

    #[test]
    fn centre_explained_along_index_1_adds_only_x() {
        let centre = cell_centre();
        // final pass: 2 centres, then the 4 edges along index_1, where the slopes are 4 ps/ns and 16 ps/ns
        let (refined, batches) = centre_case(3.0 * PS, 0.0, 0.0);
        assert_eq!(refined.tables[0].index_1, vec![0.1 * NS, centre.0, 1.1 * NS]);
        assert_eq!(refined.tables[0].index_2, pf(&[0.01, 0.05]));
        assert_eq!(batches, vec![5, 4, 2, 4]);
        assert_eq!(refined.rounds, 1);
        assert!(refined.misses.is_empty());

        // slopes of 7 and 13 ps/ns predict 0.375 ps at the final edges, below 0.4 ps, so none is probed
        let (refined, batches) = centre_case(1.5 * PS, 0.7 * PS, 1.2 * PS);
        assert_eq!(refined.tables[0].index_1, vec![0.1 * NS, centre.0, 1.1 * NS]);
        assert_eq!(refined.tables[0].index_2, pf(&[0.01, 0.05]));
        assert_eq!(batches, vec![5, 4, 2]);
        assert!(refined.misses.is_empty());
    }

    #[test]
    fn centre_explained_along_index_2_adds_only_y() {
        let centre = cell_centre();
        let (refined, batches) = centre_case(0.0, 3.0 * PS, 0.0);
        assert_eq!(refined.tables[0].index_1, ns(&[0.1, 1.1]));
        assert_eq!(refined.tables[0].index_2, vec![0.01 * PF, centre.1, 0.05 * PF]);
        assert_eq!(batches, vec![5, 4, 2, 4]);
        assert!(refined.misses.is_empty());
    }

    #[test]
    fn unexplained_centre_adds_both_midpoints() {
        let centre = cell_centre();
        let both_1 = vec![0.1 * NS, centre.0, 1.1 * NS];
        let both_2 = vec![0.01 * PF, centre.1, 0.05 * PF];

        // final pass: 4 centres, then all 12 new edges, each bent by a tent
        let (refined, batches) = centre_case(3.0 * PS, 3.0 * PS, 0.0);
        assert_eq!(refined.tables[0].index_1, both_1);
        assert_eq!(refined.tables[0].index_2, both_2);
        assert_eq!(batches, vec![5, 4, 4, 12]);
        assert!(refined.misses.is_empty());

        // only the 4 final edges through the moved centre bend
        let (refined, batches) = centre_case(0.0, 0.0, -2.0 * PS);
        assert_eq!(refined.tables[0].index_1, both_1);
        assert_eq!(refined.tables[0].index_2, both_2);
        assert_eq!(batches, vec![5, 4, 4, 4]);
        let missed: BTreeSet<Key> = refined.misses.iter().map(|m| key(m.x, m.y)).collect();
        let next_to_centre: BTreeSet<Key> = [
            (midpoint(0.1 * NS, centre.0), centre.1),
            (midpoint(centre.0, 1.1 * NS), centre.1),
            (centre.0, midpoint(0.01 * PF, centre.1)),
            (centre.0, midpoint(centre.1, 0.05 * PF)),
        ]
        .iter()
        .map(|&(x, y)| key(x, y))
        .collect();
        assert_eq!(refined.misses.len(), 4);
        assert_eq!(missed, next_to_centre);
        for miss in &refined.misses {
            close(miss.error_abs / PS, 1.0);
        }
    }

    #[test]
    fn centre_explanation_tolerance_edges() {
        let centre = cell_centre();
        let abs = Limits::project().abs;
        let spec_1 = ns(&[0.1, 1.1]);
        let spec_2 = pf(&[0.01, 0.05]);
        let both_1 = vec![0.1 * NS, centre.0, 1.1 * NS];
        let both_2 = vec![0.01 * PF, centre.1, 0.05 * PF];

        for sign in [1.0, -1.0] {
            let (past, _) = centre_case(3.0 * PS, 0.0, sign * 1.001 * abs);
            assert_eq!(past.tables[0].index_1, both_1);
            assert_eq!(past.tables[0].index_2, both_2);
            assert!(past.misses.is_empty());

            let (inside, _) = centre_case(3.0 * PS, 0.0, sign * 0.999 * abs);
            assert_eq!(inside.tables[0].index_1, both_1);
            assert_eq!(inside.tables[0].index_2, spec_2);
            assert!(inside.misses.is_empty());

            let (past, _) = centre_case(0.0, 3.0 * PS, sign * 1.001 * abs);
            assert_eq!(past.tables[0].index_1, both_1);
            assert_eq!(past.tables[0].index_2, both_2);
            assert!(past.misses.is_empty());

            let (inside, _) = centre_case(0.0, 3.0 * PS, sign * 0.999 * abs);
            assert_eq!(inside.tables[0].index_1, spec_1);
            assert_eq!(inside.tables[0].index_2, both_2);
            assert!(inside.misses.is_empty());
        }
    }

    #[test]
    fn centre_without_edge_probes_adds_both() {
        let centre = cell_centre();
        let mut refiner = Refiner::new(ns(&[0.1, 1.1]), pf(&[0.01, 0.05]), 1, Limits::project());
        let probe = Probe { x: centre.0, y: centre.1, add_1: Some(centre.0), add_2: Some(centre.1) };
        let both = (Some(centre.0), Some(centre.1));
        assert_eq!(refiner.centre_axes(&probe, 0, 10.0 * PS), both);

        for (x, y) in refiner.wanted() {
            refiner.supply(x, y, vec![10.0 * PS]).unwrap();
        }
        refiner.advance().unwrap();
        assert_eq!(refiner.wanted().len(), 4);
        assert_eq!(refiner.centre_axes(&probe, 0, 10.0 * PS), both);

        refiner.supply(centre.0, 0.01 * PF, vec![10.0 * PS]).unwrap();
        assert_eq!(refiner.centre_axes(&probe, 0, 10.0 * PS), both);

        refiner.supply(centre.0, 0.05 * PF, vec![10.0 * PS]).unwrap();
        assert_eq!(refiner.centre_axes(&probe, 0, 10.0 * PS), (Some(centre.0), None));

        let edge = Probe { x: centre.0, y: 0.01 * PF, add_1: Some(centre.0), add_2: None };
        assert_eq!(refiner.centre_axes(&edge, 0, 20.0 * PS), (Some(centre.0), None));
    }

    /// A 3 x 2 grid with slopes of `left` and `right` ps/ns along index_1 on either side of 1 ns,
    /// too small for the curvature to call for edges, and the index_1 midpoints 0.6 ps off the
    /// chord, which sends for quarter points without missing the aim.
    fn kinked(left: f64, right: f64) -> impl Fn(f64, f64) -> Vec<f64> {
        move |x, y| {
            let u = x / NS;
            let along = if u <= 1.0 { left * u } else { left + right * (u - 1.0) };
            let stray = if x == midpoint(0.0, NS) || x == midpoint(NS, 2.0 * NS) { 0.6 } else { 0.0 };
            vec![10.0 * PS + (along + stray) * PS + 100.0 * y]
        }
    }

    #[test]
    fn quarter_probes_stay_on_the_bent_line() {
        // a parabola along index_1 at the load 0.05 pF, fading to a straight line at 0.01 pF
        let simulate = |x: f64, y: f64| {
            let u = x / NS;
            let weight = (y - 0.01 * PF) / (0.04 * PF);
            vec![10.0 * PS + 10.0 * PS * u + 100.0 * y + 20.0 * PS * u * u * weight]
        };
        let mut refiner = Refiner::new(ns(&[0.0, 1.0, 2.0]), pf(&[0.01, 0.05]), 1, Limits::project());
        supply_batches(&mut refiner, simulate, 2);
        let quarter = refiner.wanted();
        let expected: BTreeSet<Key> = [quarters(0.0, NS), quarters(NS, 2.0 * NS)]
            .iter()
            .flat_map(|&(low, high)| [key(low, 0.05 * PF), key(high, 0.05 * PF)])
            .collect();
        assert_eq!(key_set(&quarter), expected, "{quarter:?}");
    }

    fn quarter_points() -> BTreeSet<Key> {
        let mut points = BTreeSet::new();
        for x in [quarters(0.0, NS), quarters(NS, 2.0 * NS)] {
            for y in pf(&[0.01, 0.05]) {
                points.insert(key(x.0, y));
                points.insert(key(x.1, y));
            }
        }
        points
    }

    #[test]
    fn slope_ratio_edges() {
        let middle = midpoint(0.01 * PF, 0.05 * PF);
        let along_2: BTreeSet<Key> = ns(&[0.0, 1.0, 2.0]).iter().map(|&x| key(x, middle)).collect();
        let mut along_1 = along_2.clone();
        for x in [midpoint(0.0, NS), midpoint(NS, 2.0 * NS)] {
            for y in pf(&[0.01, 0.05]) {
                along_1.insert(key(x, y));
            }
        }

        for (left, right, bent) in [
            (1.0, 2.001, true),
            (2.001, 1.0, true),
            (1.0, 1.999, false),
            (1.999, 1.0, false),
            (1.0, -1.0, true),
            (-1.0, 1.0, true),
            (0.0, 1.0, true),
            (1.0, 0.0, true),
            (0.0, 0.0, false),
        ] {
            let simulate = kinked(left, right);
            let mut refiner = Refiner::new(ns(&[0.0, 1.0, 2.0]), pf(&[0.01, 0.05]), 1, Limits::project());
            supply_batches(&mut refiner, &simulate, 1);
            let edges = key_set(&refiner.wanted());
            supply_batches(&mut refiner, &simulate, 1);
            let quarter = key_set(&refiner.wanted());
            if bent {
                assert_eq!(edges, along_1, "slopes {left} and {right}");
                assert_eq!(quarter, quarter_points(), "slopes {left} and {right}");
                assert!(!refiner.finished());
            } else {
                assert_eq!(edges, along_2, "slopes {left} and {right}");
                assert!(quarter.is_empty(), "slopes {left} and {right}");
                assert!(refiner.finished());
            }
        }
    }

    #[test]
    fn curvature_prediction_edges() {
        let refiner = Refiner::new(ns(&[0.0, 1.0]), pf(&[0.01, 0.05]), 1, Limits::project());
        let limits = Limits::project();
        let index = ns(&[0.0, 1.0, 2.0]);

        // the 0.8 ps part rules near 12 ps and the 2 % part near 105 ps
        for (start, slope) in [(10.0, 5.0), (100.0, 10.0)] {
            let tolerance = limits.tolerance((start + slope / 2.0) * PS);
            for (share, curved) in [(0.999, false), (1.001, true)] {
                // over 1 ns intervals a change of slope of c ps/ns predicts c / 8 ps at the midpoint
                let change = share * EDGE_SHARE * tolerance / PS * 8.0;
                assert!(!slopes_differ(slope, slope + change, limits.slope_ratio));
                let line = [start, start + slope, start + 2.0 * slope + change].map(|v| v * PS);
                let reversed = [line[2], line[1], line[0]];
                assert_eq!(refiner.curved(&index, &line, 0, limits.slope_ratio), curved, "{line:?}");
                assert_eq!(refiner.curved(&index, &reversed, 1, limits.slope_ratio), curved, "{reversed:?}");
            }
        }

        let flat = [10.0 * PS, 10.0 * PS];
        assert!(refiner.curved(&ns(&[0.0, 1.0]), &flat, 0, limits.slope_ratio));
    }

    #[test]
    fn cancelling_curvatures_are_caught_at_the_edges() {
        let simulate = |x: f64, y: f64| {
            let (u, v) = (x / NS, y / PF);
            vec![10.0 * PS * (9.0 + u * u - v * v)]
        };
        let index = [1.0, 2.0, 3.0];
        let mut refiner = Refiner::new(ns(&index), pf(&index), 1, Limits::project());
        let mut batches = supply_batches(&mut refiner, simulate, 1);

        // slope ratios of 5/3 everywhere, and centres on the table
        let tables = refiner.grid_tables().unwrap();
        let values = &tables[0].values;
        let along_1 = bent_intervals(&ns(&index), 3, |i, j| values[i][j], 2.0);
        let along_2 = bent_intervals(&pf(&index), 3, |j, i| values[i][j], 2.0);
        assert!(along_1.iter().chain(&along_2).flatten().all(|&bent| !bent));
        for i in 0..2 {
            for j in 0..2 {
                let x = midpoint(index[i] * NS, index[i + 1] * NS);
                let y = midpoint(index[j] * PF, index[j + 1] * PF);
                assert!((simulate(x, y)[0] - interpolate(&tables[0], x, y)).abs() < 1e-6 * PS);
            }
        }
        assert!(refiner.missed_cells(&tables).is_empty());

        // 25 ps on the table against 22.5 ps simulated
        let edge = (midpoint(NS, 2.0 * NS), 3.0 * PF);
        close(interpolate(&tables[0], edge.0, edge.1) / PS, 25.0);
        close(simulate(edge.0, edge.1)[0] / PS, 22.5);
        let line: Vec<f64> = values.iter().map(|row| row[2]).collect();
        assert!(refiner.curved(&ns(&index), &line, 0, 2.0));
        assert!(key_set(&refiner.wanted()).contains(&key(edge.0, edge.1)));

        batches.extend(drive(&mut refiner, simulate));
        assert_no_repeats(&batches);
        // round 1 adds every midpoint, since edges off by 2.5 ps miss below 125 ps, and round 2 is clean
        let refined = refiner.result().unwrap();
        let halves = |scale: f64| vec![1.0, 1.5, 2.0, 2.5, 3.0].into_iter().map(|v| v * scale).collect::<Vec<_>>();
        assert!(refined.tables[0].index_1.contains(&edge.0));
        for (axis, expected) in [(&refined.tables[0].index_1, halves(NS)), (&refined.tables[0].index_2, halves(PF))] {
            assert_eq!(axis.len(), expected.len());
            for (&value, expected) in axis.iter().zip(expected) {
                close(value / expected, 1.0);
            }
        }
        assert_eq!(refined.rounds, 2);
        assert!(refined.misses.is_empty());
    }

    #[test]
    fn slopes_differ_edges() {
        assert!(slopes_differ(1.0, 2.001, 2.0));
        assert!(slopes_differ(-2.001, -1.0, 2.0));
        assert!(!slopes_differ(1.0, 2.0, 2.0));
        assert!(!slopes_differ(-2.0, -1.0, 2.0));
        assert!(slopes_differ(1e-30, -1e-30, 2.0));
        assert!(!slopes_differ(0.0, -0.0, 2.0));
    }

    /// Bent at 1 ns, with a 1 ps dip on the midpoint of the first interval, which sends for its
    /// quarter points without missing the aim, and a 2 ps bump on the lower quarter point.
    fn quarter_bump(x: f64, y: f64) -> Vec<f64> {
        let along = if x <= 1.0 * NS { 0.1 * x } else { 0.1 * NS + 0.3 * (x - 1.0 * NS) };
        let bump = if x == quarters(0.0, NS).0 {
            2.0 * PS
        } else if x == midpoint(0.0, NS) {
            -1.0 * PS
        } else {
            0.0
        };
        vec![10.0 * PS + along + 100.0 * y + bump]
    }

    #[test]
    fn missed_quarter_adds_quarter_point() {
        let index_1 = ns(&[0.0, 1.0, 2.0]);
        let index_2 = pf(&[0.01, 0.05]);
        let limits = Limits { rounds: 1, ..Limits::project() };
        let mut refiner = Refiner::new(index_1, index_2.clone(), 1, limits);
        drive(&mut refiner, quarter_bump);

        let refined = refiner.result().unwrap();
        assert_eq!(refined.tables[0].index_1, ns(&[0.0, 0.25, 1.0, 2.0]));
        assert_eq!(refined.tables[0].index_2, index_2);
        assert_eq!(refined.misses.len(), 6);
        let lines = [index_2[0], midpoint(index_2[0], index_2[1]), index_2[1]];
        let missed: BTreeSet<Key> = refined.misses.iter().map(|m| key(m.x, m.y)).collect();
        let expected: BTreeSet<Key> =
            [0.125 * NS, 0.5 * NS].iter().flat_map(|&x| lines.iter().map(move |&y| key(x, y))).collect();
        assert_eq!(missed, expected);
        for miss in &refined.misses {
            let error = if miss.x == 0.125 * NS { 1.0 } else { 7.0 / 3.0 };
            close(miss.error_abs / PS, error);
        }
    }

    #[test]
    fn quarter_stray_edges() {
        let index_2 = pf(&[0.01, 0.05]);
        let first: BTreeSet<Key> = index_2
            .iter()
            .flat_map(|&y| {
                let (low, high) = quarters(0.0, NS);
                [key(low, y), key(high, y)]
            })
            .collect();

        // slopes of 1 and 3 ps/ns near 11 ps, so the 0.8 ps part of the aim rules
        for sign in [1.0, -1.0] {
            for (share, strays) in [(0.999, false), (1.001, true)] {
                let offset = sign * share * EDGE_SHARE * Limits::project().abs;
                let simulate = move |x: f64, y: f64| {
                    let u = x / NS;
                    let along = if u <= 1.0 { u } else { 1.0 + 3.0 * (u - 1.0) };
                    let moved = if x == midpoint(0.0, NS) { offset } else { 0.0 };
                    vec![10.0 * PS + along * PS + 100.0 * y + moved]
                };
                let mut refiner = Refiner::new(ns(&[0.0, 1.0, 2.0]), index_2.clone(), 1, Limits::project());
                supply_batches(&mut refiner, simulate, 2);
                let quarter = key_set(&refiner.wanted());
                if strays {
                    assert_eq!(quarter, first, "offset {offset:e}");
                    assert!(!refiner.finished());
                } else {
                    assert!(quarter.is_empty(), "offset {offset:e}");
                    assert!(refiner.finished());
                    assert!(refiner.result().unwrap().misses.is_empty());
                }
            }
        }

        // a bent interval whose edge midpoint is not known counts as straying
        let mut refiner = Refiner::new(ns(&[0.0, 1.0, 2.0]), index_2, 1, Limits::project());
        supply_batches(&mut refiner, kinked(1.0, 3.0), 1);
        let unknown = refiner.quarter_probes().unwrap();
        let points: Vec<(f64, f64)> = unknown.iter().map(|p| (p.x, p.y)).collect();
        assert_eq!(key_set(&points), quarter_points());
    }

    /// Linear in y, bent at 1.5 ns: round 1 adds the bend, round 2 is clean.
    fn bent_at_midpoint(x: f64, y: f64) -> Vec<f64> {
        let (u, v) = (x / NS, y / PF);
        vec![1.0 * PS * (u + v) + 4.0 * PS * (u - 1.5).max(0.0)]
    }

    #[test]
    fn second_round_asks_only_new_points() {
        let index_1 = ns(&[0.0, 1.0, 2.0]);
        let index_2 = pf(&[0.0, 1.0, 2.0]);
        let mut refiner = Refiner::new(index_1, index_2, 1, Limits::project());
        let batches = drive(&mut refiner, bent_at_midpoint);

        // round 1 asks for 9 grid points and 4 centres, 6 edges along index_1 (bent) and 4 along
        // index_2 (beside the missed centres), then 2 x 3 quarter points of the straying interval;
        // round 2 asks only for the 4 centres of the new cells, its edges being round 1's quarters
        assert_eq!(batches.iter().map(Vec::len).collect::<Vec<_>>(), vec![13, 10, 6, 4]);
        assert_no_repeats(&batches);

        // known quarter points of round 1 are midpoints in round 2
        let round_2: BTreeSet<Key> = batches[3].iter().map(|&(x, y)| key(x, y)).collect();
        assert!(!round_2.contains(&key(1.25 * NS, 0.0)));
        assert!(round_2.contains(&key(1.25 * NS, 0.5 * PF)));

        let refined = refiner.result().unwrap();
        assert_eq!(refined.rounds, 2);
        assert!(refined.misses.is_empty());
        assert_eq!(refined.tables[0].index_1, ns(&[0.0, 1.0, 1.5, 2.0]));
        assert_eq!(refined.tables[0].index_2, pf(&[0.0, 1.0, 2.0]));
        assert!(!refined.probes.contains(&(1.5 * NS, 0.0)));
        assert!(refined.probes.contains(&(1.25 * NS, 0.0)));
        assert_eq!(refined.probes.len(), 33 - 12);
    }

    #[test]
    fn round_limit_stops_with_misses() {
        let index_1 = ns(&[0.0, 1.0, 2.0]);
        let index_2 = pf(&[0.0, 1.0, 2.0]);

        let short = Limits { rounds: 1, ..Limits::project() };
        let mut refiner = Refiner::new(index_1.clone(), index_2.clone(), 1, short);
        drive(&mut refiner, bent_at_midpoint);
        let refined = refiner.result().unwrap();
        assert_eq!(refined.rounds, 1);
        assert_eq!(refined.tables[0].index_1, ns(&[0.0, 1.0, 1.5, 2.0]));
        assert!(refined.misses.is_empty());

        let enough = Limits { rounds: 2, ..Limits::project() };
        let mut refiner = Refiner::new(index_1.clone(), index_2.clone(), 1, enough);
        drive(&mut refiner, bent_at_midpoint);
        let refined = refiner.result().unwrap();
        assert_eq!(refined.rounds, 2);
        assert!(refined.misses.is_empty());

        // a bend off every dyadic point is never caught
        let mut refiner = Refiner::new(index_1, index_2, 1, Limits::project());
        drive(&mut refiner, |x, y| {
            let (u, v) = (x / NS, y / PF);
            vec![10.0 * PS + 1.0 * PS * v + 300.0 * PS * (u - 1.0 / 3.0).abs()]
        });
        let refined = refiner.result().unwrap();
        assert_eq!(refined.rounds, 3);
        let grid = [0.0, 0.25, 0.3125, 0.328125, 0.34375, 0.359375, 0.375, 0.4375, 0.5, 0.75, 1.0, 2.0];
        assert_eq!(refined.tables[0].index_1.len(), grid.len());
        for (&x, expected) in refined.tables[0].index_1.iter().zip(grid) {
            close(x / NS, expected);
        }
        assert_eq!(refined.misses.len(), 5);
        for miss in &refined.misses {
            close(miss.x / NS, 0.3359375);
            close(miss.error_abs / PS, 300.0 / 192.0);
            assert!(miss.error_abs > Limits::project().tolerance(miss.probe));
        }
    }

    #[test]
    fn final_pass_probes_new_intervals_and_judges_final_tables() {
        let short = Limits { rounds: 1, ..Limits::project() };
        let lower = midpoint(NS, 1.5 * NS);
        let upper = midpoint(1.5 * NS, 2.0 * NS);
        let dip_at = (lower, 0.5 * PF);
        let mut refiner = Refiner::new(ns(&[0.0, 1.0, 2.0]), pf(&[0.0, 1.0, 2.0]), 1, short);
        let batches = drive(&mut refiner, |x, y| {
            let mut values = bent_at_midpoint(x, y);
            if key(x, y) == key(dip_at.0, dip_at.1) {
                values[0] -= 1.0 * PS;
            }
            values
        });
        // the final edges are round 1's quarter points, so the final pass is the 4 centres alone
        assert_eq!(batches.iter().map(Vec::len).collect::<Vec<_>>(), vec![13, 10, 6, 4]);
        let last: BTreeSet<Key> = batches[3].iter().map(|&(x, y)| key(x, y)).collect();
        let centres: BTreeSet<Key> =
            [lower, upper].iter().flat_map(|&x| [0.5 * PF, 1.5 * PF].map(|y| key(x, y))).collect();
        assert_eq!(last, centres);

        let refined = refiner.result().unwrap();
        assert_eq!(refined.rounds, 1);
        assert_eq!(refined.tables[0].index_1, ns(&[0.0, 1.0, 1.5, 2.0]));
        assert_eq!(refined.tables[0].index_2, pf(&[0.0, 1.0, 2.0]));
        assert_eq!(refined.misses.len(), 1);
        let miss = &refined.misses[0];
        assert_eq!((miss.quantity, miss.x, miss.y), (0, dip_at.0, dip_at.1));
        close(miss.table / PS, 1.75);
        close(miss.probe / PS, 0.75);
        close(miss.error_abs / PS, 1.0);
        close(miss.error_pct, 100.0 / 0.75);
        assert_eq!(miss.table, interpolate(&refined.tables[0], miss.x, miss.y));

        let index_2 = pf(&[0.01, 0.05]);
        let mut refiner = Refiner::new(ns(&[0.0, 1.0, 2.0]), index_2.clone(), 1, short);
        let batches = drive(&mut refiner, quarter_bump);
        assert_eq!(batches.iter().map(Vec::len).collect::<Vec<_>>(), vec![8, 7, 4, 2, 5]);
        let added = quarters(0.0, NS).0;
        let middle = midpoint(index_2[0], index_2[1]);
        let centres: BTreeSet<Key> = [midpoint(0.0, added), midpoint(added, NS)].map(|x| key(x, middle)).into();
        assert_eq!(key_set(&batches[3]), centres);

        // beside the missed centre at 0.125 ns, and bent by the 1 ns knee at 0.625 ns
        let mut edges = BTreeSet::from([key(added, middle)]);
        for x in [midpoint(0.0, added), midpoint(added, NS)] {
            for y in [index_2[0], index_2[1]] {
                edges.insert(key(x, y));
            }
        }
        assert_eq!(key_set(&batches[4]), edges);
    }

    /// A 2 x 2 grid and one round, where a 1.2 ps tent along index_1 adds 0.6 ns without
    /// bending the final lines, with a dip of `across` ps along every load and one of `alone` ps
    /// at the final cell centre (0.35 ns) alone.
    fn final_centre_case(across: f64, alone: f64) -> (Refined, Vec<Vec<(f64, f64)>>) {
        let (added, middle) = cell_centre();
        let centre = (midpoint(0.1 * NS, added), middle);
        let limits = Limits { rounds: 1, ..Limits::project() };
        let mut refiner = Refiner::new(ns(&[0.1, 1.1]), pf(&[0.01, 0.05]), 1, limits);
        let batches = drive(&mut refiner, |x, y| {
            let tent = |at: f64, width: f64, depth: f64| depth * PS * (1.0 - (x - at).abs() / width).max(0.0);
            let point = if key(x, y) == key(centre.0, centre.1) { alone * PS } else { 0.0 };
            vec![
                10.0 * PS + 0.01 * x + 100.0 * y
                    - tent(added, 0.5 * NS, 1.2)
                    - tent(centre.0, 0.25 * NS, across)
                    - point,
            ]
        });
        (refiner.result().unwrap(), batches)
    }

    #[test]
    fn final_centre_miss_probes_its_edges() {
        let (added, middle) = cell_centre();
        let x = midpoint(0.1 * NS, added);
        let edges = BTreeSet::from([key(x, 0.01 * PF), key(x, 0.05 * PF)]);

        // slopes of 7.6 and 12.4 ps/ns predict 0.3 ps at the final edges, so none is probed
        let (refined, batches) = final_centre_case(0.0, 0.0);
        assert_eq!(batches.iter().map(Vec::len).collect::<Vec<_>>(), vec![5, 4, 2]);
        assert_eq!(refined.tables[0].index_1, vec![0.1 * NS, added, 1.1 * NS]);
        assert!(refined.misses.is_empty());

        let (refined, batches) = final_centre_case(1.5, 0.0);
        assert_eq!(batches.iter().map(Vec::len).collect::<Vec<_>>(), vec![5, 4, 2, 2]);
        assert_eq!(key_set(&batches[3]), edges);
        assert_eq!(refined.tables[0].index_1, vec![0.1 * NS, added, 1.1 * NS]);
        let missed: Vec<(f64, f64)> = refined.misses.iter().map(|m| (m.x, m.y)).collect();
        assert_eq!(key_set(&missed), BTreeSet::from([key(x, 0.01 * PF), key(x, middle), key(x, 0.05 * PF)]));
        for miss in &refined.misses {
            close(miss.error_abs / PS, 1.5);
        }

        let (refined, batches) = final_centre_case(0.0, 1.5);
        assert_eq!(batches.iter().map(Vec::len).collect::<Vec<_>>(), vec![5, 4, 2, 2]);
        assert_eq!(key_set(&batches[3]), edges);
        assert_eq!(refined.misses.len(), 1);
        assert_eq!((refined.misses[0].x, refined.misses[0].y), (x, middle));
        for point in [(x, 0.01 * PF), (x, 0.05 * PF)] {
            let judged = refined.judged.iter().find(|m| key(m.x, m.y) == key(point.0, point.1)).unwrap();
            assert!(judged.error_abs < 1e-6 * PS);
        }
    }

    #[test]
    fn missed_cells_edges() {
        // two cells along index_1 near 15 ps, so the 0.8 ps aim rules; offsets on the second centre
        let centre = (midpoint(NS, 2.0 * NS), midpoint(0.01 * PF, 0.05 * PF));
        let missed = |offsets: [f64; 2]| {
            let mut refiner = Refiner::new(ns(&[0.0, 1.0, 2.0]), pf(&[0.01, 0.05]), 2, Limits::project());
            for (x, y) in refiner.wanted() {
                let mut values = vec![10.0 * PS + 2.0 * PS * x / NS + 100.0 * y, 15.0 * PS - PS * x / NS + 50.0 * y];
                if key(x, y) == key(centre.0, centre.1) {
                    values[0] += offsets[0];
                    values[1] += offsets[1];
                }
                refiner.supply(x, y, values).unwrap();
            }
            let tables = refiner.grid_tables().unwrap();
            refiner.missed_cells(&tables)
        };

        let abs = Limits::project().abs;
        let second = BTreeSet::from([(1, 0)]);
        assert!(missed([0.0, 0.0]).is_empty());

        // a cell whose centre was never simulated counts as missed
        let mut bare = Refiner::new(ns(&[0.0, 1.0]), pf(&[0.01, 0.05]), 1, Limits::project());
        for (x, y) in bare.grid_points() {
            bare.supply(x, y, vec![10.0 * PS]).unwrap();
        }
        let tables = bare.grid_tables().unwrap();
        assert_eq!(bare.missed_cells(&tables), BTreeSet::from([(0, 0)]));
        for sign in [1.0, -1.0] {
            let (inside, past) = (sign * 0.999 * abs, sign * 1.001 * abs);
            assert!(missed([inside, 0.0]).is_empty());
            assert_eq!(missed([past, 0.0]), second);
            assert!(missed([0.0, inside]).is_empty());
            assert_eq!(missed([0.0, past]), second);
            assert!(missed([inside, inside]).is_empty());
            assert_eq!(missed([past, inside]), second);
            assert_eq!(missed([inside, past]), second);
            assert_eq!(missed([3.0 * past, past]), second);
            assert_eq!(missed([past, 3.0 * past]), second);
        }
    }

    #[test]
    fn stop_without_additions_judges_earlier_probes() {
        let index_2 = pf(&[0.01, 0.05]);
        let full = Limits { max_points: 4, ..Limits::project() };
        let mut refiner = Refiner::new(ns(&[0.0, 1.0, 2.0]), index_2.clone(), 1, full);
        let batches = drive(&mut refiner, quarter_bump);
        assert_eq!(batches.iter().map(Vec::len).collect::<Vec<_>>(), vec![8, 7, 4, 2, 5, 4]);
        assert_no_repeats(&batches);

        let refined = refiner.result().unwrap();
        assert_eq!(refined.rounds, 2);
        assert_eq!(refined.tables[0].index_1, ns(&[0.0, 0.25, 1.0, 2.0]));
        assert_eq!(refined.tables[0].index_2, index_2);

        let added = quarters(0.0, NS).0;
        let lower = quarters(added, NS).0;
        let middle = midpoint(index_2[0], index_2[1]);
        let mut expected = BTreeSet::new();
        for x in [midpoint(0.0, added), 0.5 * NS] {
            for y in [index_2[0], middle, index_2[1]] {
                expected.insert(key(x, y));
            }
        }
        for y in [index_2[0], index_2[1]] {
            expected.insert(key(lower, y));
        }
        let missed: BTreeSet<Key> = refined.misses.iter().map(|m| key(m.x, m.y)).collect();
        assert_eq!(refined.misses.len(), 8);
        assert_eq!(missed, expected);
        for miss in &refined.misses {
            let error = if miss.x == lower {
                1.5
            } else if miss.x == 0.5 * NS {
                7.0 / 3.0
            } else {
                1.0
            };
            close(miss.error_abs / PS, error);
        }
    }

    /// Bilinear values with two narrow dips that vanish on the grid, one of
    /// depth `first` at `first_at` and one of depth `second` at `second_at`.
    fn dips(first_at: f64, first: f64, second_at: f64, second: f64) -> impl Fn(f64, f64) -> Vec<f64> {
        move |x, y| {
            let dip = |at: f64, depth: f64| depth * (1.0 - (x - at).abs() / (0.5 * NS)).max(0.0);
            vec![10.0 * PS + 0.01 * x + 100.0 * y - dip(first_at, first) - dip(second_at, second)]
        }
    }

    #[test]
    fn point_limit_keeps_worst_and_stops() {
        let index_1 = ns(&[0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0]);
        let index_2 = pf(&[0.01, 0.05]);

        for (strong, weak) in [(2.5 * NS, 7.5 * NS), (7.5 * NS, 2.5 * NS)] {
            let mut refiner = Refiner::new(index_1.clone(), index_2.clone(), 1, Limits::project());
            drive(&mut refiner, dips(strong, 5.0 * PS, weak, 2.0 * PS));
            let refined = refiner.result().unwrap();

            let table = &refined.tables[0];
            assert_eq!(table.index_1.len(), 12);
            assert!(table.index_1.contains(&strong));
            assert!(!table.index_1.contains(&weak));
            assert_eq!(table.index_2, index_2);
            assert_eq!(refined.rounds, 1);

            assert_eq!(refined.misses.len(), 3);
            assert_eq!(refined.misses.iter().filter(|m| m.x == weak).count(), 3);
            for miss in &refined.misses {
                close(miss.error_abs / PS, 2.0);
            }
        }
    }

    #[test]
    fn point_limit_reached_exactly_continues() {
        let index_1 = ns(&[0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0]);
        let index_2 = pf(&[0.01, 0.05]);
        let mut refiner = Refiner::new(index_1, index_2, 1, Limits::project());
        drive(&mut refiner, dips(2.5 * NS, 5.0 * PS, 7.5 * NS, 2.0 * PS));
        let refined = refiner.result().unwrap();
        assert_eq!(refined.tables[0].index_1.len(), 12);
        assert_eq!(refined.rounds, 2);
        assert!(refined.misses.is_empty());
    }

    #[test]
    fn supply_and_advance_misuse_fails() {
        let index_1 = ns(&[0.1, 1.1]);
        let index_2 = pf(&[0.01, 0.05]);
        let simulate = |x: f64, y: f64| vec![10.0 * PS + 0.01 * x, 5.0 * PS + 100.0 * y];
        let mut refiner = Refiner::new(index_1, index_2, 2, Limits::project());
        let wanted = refiner.wanted();
        assert_eq!(wanted.len(), 5);

        assert!(refiner.supply(0.3 * NS, 0.02 * PF, vec![1.0, 2.0]).is_err());
        let (x, y) = wanted[0];
        assert!(refiner.supply(x, y, vec![1.0]).is_err());
        assert!(refiner.supply(x, y, vec![1.0, 2.0, 3.0]).is_err());
        assert!(refiner.supply(x, y, vec![1.0, f64::NAN]).is_err());
        refiner.supply(x, y, simulate(x, y)).unwrap();
        assert!(refiner.supply(x, y, simulate(x, y)).is_err());

        assert!(refiner.advance().is_err());
        assert!(refiner.result().is_err());
        assert_eq!(refiner.wanted().len(), 4);

        for &(x, y) in &wanted[1..] {
            refiner.supply(x, y, simulate(x, y)).unwrap();
        }
        refiner.advance().unwrap();
        assert!(!refiner.finished());
        assert!(refiner.result().is_err());

        // the edge midpoints of an axis of two points
        let edges = refiner.wanted();
        assert_eq!(edges.len(), 4);
        assert!(refiner.advance().is_err());
        assert!(refiner.supply(x, y, simulate(x, y)).is_err());
        for &(x, y) in &edges {
            refiner.supply(x, y, simulate(x, y)).unwrap();
        }
        refiner.advance().unwrap();
        assert!(refiner.finished());
        assert!(refiner.wanted().is_empty());
        assert!(refiner.advance().is_err());
        assert!(refiner.result().is_ok());
    }

    #[test]
    fn bad_setup_fails() {
        let good_1 = ns(&[0.1, 1.1]);
        let good_2 = pf(&[0.01, 0.05]);
        let cases = [
            Refiner::new(ns(&[0.1]), good_2.clone(), 1, Limits::project()),
            Refiner::new(good_1.clone(), pf(&[0.05, 0.01]), 1, Limits::project()),
            Refiner::new(good_1.clone(), vec![0.01 * PF, f64::NAN], 1, Limits::project()),
            Refiner::new(good_1.clone(), good_2.clone(), 0, Limits::project()),
            Refiner::new(ns(&[1.0, 2.0, 3.0]), good_2.clone(), 1, Limits { max_points: 2, ..Limits::project() }),
            Refiner::new(good_1.clone(), good_2.clone(), 1, Limits { rounds: 0, ..Limits::project() }),
            Refiner::new(good_1.clone(), good_2.clone(), 1, Limits { pct: f64::NAN, ..Limits::project() }),
            Refiner::new(good_1, good_2, 1, Limits { slope_ratio: 0.5, ..Limits::project() }),
        ];
        for mut refiner in cases {
            assert!(refiner.wanted().is_empty());
            assert!(!refiner.finished());
            assert!(refiner.supply(0.1 * NS, 0.01 * PF, vec![1.0]).is_err());
            assert!(refiner.advance().is_err());
            assert!(refiner.result().is_err());
        }
    }

    // pass and fail

    #[test]
    fn five_percent_rule_with_the_table_above_and_below() {
        let measured = 100e-12;
        assert!(within(104.99e-12, measured));
        assert!(!within(105.01e-12, measured));
        assert!(within(95.01e-12, measured));
        assert!(!within(94.99e-12, measured));
    }

    #[test]
    fn two_picosecond_rule_with_the_table_above_and_below() {
        let measured = 20e-12;
        assert!(within(21.99e-12, measured));
        assert!(!within(22.01e-12, measured));
        assert!(within(18.01e-12, measured));
        assert!(!within(17.99e-12, measured));
    }

    #[test]
    fn a_table_value_that_is_no_number_fails() {
        assert!(!within(f64::NAN, 20e-12));
    }
}
