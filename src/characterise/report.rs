use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::characterise::direct::Comparison;
use crate::characterise::flow::{ArcSummary, Characterised};
use crate::characterise::misses;
use crate::characterise::refine::{Limits, LIMIT_ABS, LIMIT_PCT};
use crate::common::{ArcKind, Edge};
use crate::liberty::writer::Disable;
use crate::simulate::kinds::disable;

const QUANTITIES: [&str; 2] = ["delay", "transition"];

pub const COMPARISONS_HEADER: &str =
    "cell,corner,arc,edge,quantity,transition_ns,load_pf,role,table_ps,measured_ps,error_pct";

/// Every point of the direct-run check, with the table's signed error against ngspice.
pub fn comparisons_csv(corner: &str, comparisons: &[Comparison]) -> String {
    let mut text = format!("{}\n", COMPARISONS_HEADER);
    for comparison in comparisons {
        let _ = writeln!(
            text,
            "{},{},{},{},{},{:.6},{:.6},{},{:.4},{:.4},{:.3}",
            comparison.cell,
            corner,
            comparison.kind.name(),
            comparison.edge,
            comparison.quantity.name(),
            comparison.spot.transition * 1e9,
            comparison.spot.load * 1e12,
            comparison.spot.role.name(),
            comparison.table * 1e12,
            comparison.measured * 1e12,
            (comparison.table - comparison.measured) / comparison.measured.abs() * 100.0
        );
    }
    text
}

fn left_out(cell: &Characterised) -> usize {
    cell.misses.iter().map(|miss| (miss.kind, miss.related.clone(), miss.edge)).collect::<BTreeSet<_>>().len()
}

/// Points, ngspice jobs and core-seconds of the run that simulated a cell and corner. A run that
/// took every point from the cache carries the cost of the earlier run of the same name.
#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cost {
    pub simulated: usize,
    /// points simulated for pin capacitance and on-resistance, on the final grids, as probes off
    /// them, and by the direct-run check; a record made before these were kept reads them as 0
    #[serde(default)]
    pub pins: usize,
    #[serde(default)]
    pub grid: usize,
    #[serde(default)]
    pub probes: usize,
    #[serde(default)]
    pub direct: usize,
    pub jobs: usize,
    /// CPU seconds before the first point of each job, mostly loading the model library
    #[serde(default)]
    pub load_seconds: f64,
    pub core_seconds: f64,
    /// the figures are those of an earlier run of the same name
    pub carried: bool,
}

impl Cost {
    pub fn of(cell: &Characterised) -> Cost {
        Cost {
            simulated: cell.simulated,
            pins: cell.roles.pins,
            grid: cell.roles.grid,
            probes: cell.roles.probes,
            direct: cell.roles.direct,
            jobs: cell.jobs,
            load_seconds: cell.load_cpu,
            core_seconds: cell.cpu,
            carried: false,
        }
    }
}

/// A cell and corner of a merged library and the run that supplied it.
#[derive(Debug, Clone, PartialEq)]
pub struct Supplied {
    pub corner: String,
    pub cell: String,
    pub run: String,
    pub spec: PathBuf,
    pub cost: Cost,
    pub left_out: Vec<String>,
}

/// The report of a set's libraries: every cell and corner with the run that supplied it, that
/// run's cost and the arc edges it left out.
pub fn merged_report(set: &str, libraries: &[PathBuf], supplied: &[Supplied]) -> String {
    let mut text = format!("# Libraries of set {set}\n\n");
    for library in libraries {
        let _ = writeln!(text, "- {}", library.display());
    }
    let runs: BTreeSet<(&str, &Path)> = supplied.iter().map(|row| (row.run.as_str(), row.spec.as_path())).collect();
    text.push_str("\nThe cells come from these runs, whose reports are build/runs/RUN/report.md:\n\n");
    for (run, spec) in &runs {
        let _ = writeln!(text, "- {} ({})", run, spec.display());
    }
    text.push_str("\n## Cells\n\nThe cost of each cell and corner is that of the run that simulated its points.\n\n");
    text.push_str("| cell | corner | run | points | jobs | core-seconds | arc edges left out |\n| --- | --- | --- | ---: | ---: | ---: | ---: |\n");
    for row in supplied {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {:.1} | {} |",
            row.cell,
            row.corner,
            row.run,
            row.cost.simulated,
            row.cost.jobs,
            row.cost.core_seconds,
            row.left_out.len()
        );
    }
    text.push_str("\n## Left out\n\n");
    let left_out: Vec<String> =
        supplied.iter().flat_map(|row| row.left_out.iter().map(|line| format!("- {line}"))).collect();
    if left_out.is_empty() {
        text.push_str("Every arc edge is written.\n");
    } else {
        text.push_str(&left_out.join("\n"));
        text.push('\n');
    }
    text
}

/// Each arc edge that a cell leaves out: its points beyond the bound and the worst of them, by
/// error over the bound's tolerance.
pub fn left_out_lines(cell: &Characterised, corner: &str) -> Vec<String> {
    let lines = misses::lines_of(&cell.cell.name, corner, &cell.misses);
    misses::by_edge(&lines).into_iter().map(|(arc, count, worst)| misses::edge_text(arc, count, worst)).collect()
}

pub fn cell_line(cell: &Characterised, corner: &str) -> String {
    if !cell.inputs.is_empty() {
        let resistances: Vec<String> = cell
            .inputs
            .iter()
            .map(|(pin, pins)| format!("{} {:.2}/{:.2}", pin, pins.resistance.rise / 1e3, pins.resistance.fall / 1e3))
            .collect();
        return format!(
            "{} {}: on-resistance from {} kohm, {} points in {} jobs, {:.1} core-seconds, {} arcs left out",
            cell.cell.name,
            corner,
            resistances.join(", "),
            cell.simulated,
            cell.jobs,
            cell.cpu,
            left_out(cell)
        );
    }
    format!(
        "{} {}: Z {:.3}/{:.3} fF, on-resistance {:.2}/{:.2} kohm, {} points in {} jobs, {:.1} core-seconds, {} arcs left out",
        cell.cell.name,
        corner,
        cell.pins.z.rise * 1e15,
        cell.pins.z.fall * 1e15,
        cell.pins.resistance.rise / 1e3,
        cell.pins.resistance.fall / 1e3,
        cell.simulated,
        cell.jobs,
        cell.cpu,
        left_out(cell)
    )
}

pub fn totals_line(done: &[(String, Characterised)], wall: f64) -> String {
    let points: usize = done.iter().map(|(_, cell)| cell.simulated).sum();
    let jobs: usize = done.iter().map(|(_, cell)| cell.jobs).sum();
    // a sum of no floats is -0
    let cpu: f64 = done.iter().fold(0.0, |sum, (_, cell)| sum + cell.cpu);
    format!(
        "simulated {} points in {} ngspice jobs, {:.0} core-seconds ({:.1} a cell and corner), {:.0} s wall",
        points,
        jobs,
        cpu,
        cpu / done.len().max(1) as f64,
        wall
    )
}

fn worst_text(summary: &ArcSummary) -> String {
    match &summary.worst {
        Some(miss) => format!(
            "{:.2} % ({:.2} ps) on {} at {:.4} ns, {:.2} fF",
            miss.error_pct,
            miss.error_abs * 1e12,
            QUANTITIES[miss.quantity],
            miss.x * 1e9,
            miss.y * 1e15
        ),
        None => "no probe".to_string(),
    }
}

/// The run report: headers, cost and arcs of every cell and corner.
pub fn run_report(
    run: &str,
    spec: &Path,
    set: &str,
    headers: &[(String, PathBuf, bool)],
    done: &[(String, Characterised)],
    costs: &BTreeMap<(String, String), Cost>,
    disable: &Disable,
    wall: f64,
    workers: usize,
) -> String {
    let limits = Limits::project();
    let mut text = String::new();
    let _ = writeln!(text, "# Run {}: characterisation of {} (set {})\n", run, spec.display(), set);
    let _ = writeln!(
        text,
        "Its cells go into the libraries of set {set} (build/lib/{set}/CORNER/zone_drift_{set}_CORNER.lib), which `zone-drift merge` writes from the run records.\n"
    );
    let _ = writeln!(
        text,
        "Tables are refined until every probe lies within {} % or {} ps of bilinear interpolation, and an arc edge is written when every probe and every point of the direct-run check lies within {} % or {} ps, whichever is larger. {}\n",
        limits.pct,
        limits.abs * 1e12,
        LIMIT_PCT,
        LIMIT_ABS * 1e12,
        totals_line(done, wall)
    );
    let _ = writeln!(text, "The run used {} workers.\n", workers);

    text.push_str("## Headers\n\n| corner | kit Liberty | conditions |\n| --- | --- | --- |\n");
    for (corner, path, same) in headers {
        let _ = writeln!(
            text,
            "| {} | {} | {} |",
            corner,
            path.display(),
            if *same { "the corner's own" } else { "another corner's" }
        );
    }

    text.push_str("\n## Cost\n\nThe cost of each cell and corner is that of the run that simulated its points.\n\n");
    text.push_str(
        "| cell | corner | points | jobs | core-seconds | simulated by |\n| --- | --- | ---: | ---: | ---: | --- |\n",
    );
    for (corner, cell) in done {
        let cost = costs.get(&(corner.clone(), cell.cell.name.clone())).cloned().unwrap_or_else(|| Cost::of(cell));
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:.1} | {} |",
            cell.cell.name,
            corner,
            cost.simulated,
            cost.jobs,
            cost.core_seconds,
            if cost.carried {
                "an earlier run of the same points; this run took them all from the cache".to_string()
            } else {
                "this run".to_string()
            }
        );
    }

    text.push_str(
        "\n## Arcs\n\nThe worst probe of each arc edge is the one with the largest error over the refinement aim.\n\n",
    );
    text.push_str("| cell | corner | arc | edge | written | worst probe | probes over the aim | points over the bound |\n| --- | --- | --- | --- | --- | --- | ---: | ---: |\n");
    for (corner, cell) in done {
        for summary in &cell.arcs {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} | {} | {} |",
                cell.cell.name,
                corner,
                misses::arc_name(summary.kind, summary.related.as_deref()),
                summary.edge,
                if summary.written { "yes" } else { "no" },
                worst_text(summary),
                summary.over_aim,
                summary.over_bound
            );
        }
    }

    text.push_str("\n## Left out\n\n");
    let left_out: Vec<String> =
        done.iter().flat_map(|(corner, cell)| left_out_lines(cell, corner)).map(|line| format!("- {line}")).collect();
    if left_out.is_empty() {
        text.push_str("Every arc edge is written.\n");
    } else {
        text.push_str("These arc edges are left out of the libraries, each with its points beyond the bound.\n\n");
        text.push_str(&left_out.join("\n"));
        text.push('\n');
    }

    disable_section(&mut text, done, disable);

    let between: Vec<String> = done
        .iter()
        .flat_map(|(corner, cell)| {
            cell.arcs.iter().filter(|summary| summary.written && summary.over_aim > 0).map(move |summary| {
                format!(
                    "- {} {} {} {}: worst probe {}",
                    cell.cell.name,
                    corner,
                    misses::arc_name(summary.kind, summary.related.as_deref()),
                    summary.edge,
                    worst_text(summary)
                )
            })
        })
        .collect();
    text.push_str("\n## Written between aim and bound\n\n");
    if between.is_empty() {
        text.push_str("Every written arc edge meets the refinement aim.\n");
    } else {
        text.push_str(&between.join("\n"));
        text.push('\n');
    }
    text
}

/// Worst direct-run error of a cell's disable delay table, in percent and seconds.
fn worst_direct(cell: &Characterised, edge: Edge) -> Option<(f64, f64)> {
    cell.checked
        .comparisons
        .iter()
        .filter(|comparison| comparison.kind == ArcKind::ThreeStateDisable && comparison.edge == edge)
        .map(|comparison| {
            let error = comparison.table - comparison.measured;
            (100.0 * error / comparison.measured, error)
        })
        .max_by(|a, b| a.0.abs().total_cmp(&b.0.abs()))
}

fn disable_section(text: &mut String, done: &[(String, Characterised)], bench: &Disable) {
    let _ = writeln!(
        text,
        "\n## Disable arcs\n\n\
         Z is held at a rail by the driver against a pull to the other rail, {} times the on-resistance that holds it, and the enable pin ramps. \
         The delay runs from the enable pin crossing its threshold to Z moving {} % of vdd from the level held just before the edge. \
         cell_rise is 0 to Z (held low, pulled up) and cell_fall is 1 to Z. \
         The held level must lie within {} % of vdd of its rail and within {} % of the divider's distance from it. \
         The hand check takes the enable-side delay from the table's first load and adds the time the pull takes to move the whole load index by the change, at the first transition and the last load, within {} %.\n",
        bench.pull_ratio,
        bench.change_pct,
        disable::HOLD_PCT,
        100.0 * disable::DIVIDER_SHARE,
        disable::HAND_PCT
    );
    text.push_str("| cell | corner | edge | pull (kohm) | held (V) | divider (V) | off the rail (% of vdd) | delay (ps) | worst direct run | hand check (ps) |\n");
    text.push_str("| --- | --- | --- | ---: | ---: | ---: | ---: | --- | --- | --- |\n");
    for (corner, cell) in done {
        for summary in &cell.disable {
            let held = &summary.held;
            let direct = match worst_direct(cell, summary.edge) {
                Some((pct, error)) => format!("{:+.2} % ({:+.2} ps)", pct, error * 1e12),
                None => "not run".to_string(),
            };
            let hand = &summary.hand;
            let _ = writeln!(
                text,
                "| {} | {} | {} | {:.1} | {:.4} | {:.4} | {:.2} | {:.1} to {:.1} | {} | {:.1} against {:.1} ({:+.1} %) |",
                cell.cell.name,
                corner,
                summary.edge,
                held.pull / 1e3,
                held.level,
                held.divider,
                100.0 * held.distance() / held.vdd,
                summary.range.0 * 1e12,
                summary.range.1 * 1e12,
                direct,
                hand.table * 1e12,
                hand.predicted * 1e12,
                hand.error_pct()
            );
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn comparisons_csv_gives_the_signed_error() {
        use crate::characterise::direct::{Quantity, Role, Spot};
        let comparison = |table: f64, measured: f64| Comparison {
            cell: "cell".to_string(),
            related: "TE_B".to_string(),
            kind: ArcKind::ThreeStateDisable,
            edge: Edge::Rise,
            spot: Spot { transition: 0.5e-9, load: 12.5e-15, role: Role::HeldOut },
            quantity: Quantity::Delay,
            table,
            measured,
        };
        let text = comparisons_csv("ss_100C_1v60", &[comparison(105e-12, 100e-12), comparison(100e-12, 105e-12)]);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], COMPARISONS_HEADER);
        assert_eq!(
            lines[1],
            "cell,ss_100C_1v60,three_state_disable,rise,delay,0.500000,0.012500,held-out,105.0000,100.0000,5.000"
        );
        assert_eq!(
            lines[2],
            "cell,ss_100C_1v60,three_state_disable,rise,delay,0.500000,0.012500,held-out,100.0000,105.0000,-4.762"
        );
        assert_eq!(lines.len(), 3);
    }

    use crate::characterise::flow::{ArcMiss, Source};

    fn characterised(misses: Vec<ArcMiss>) -> Characterised {
        use crate::simulate::bench::{Pins, RiseFall};
        let same = RiseFall { rise: 1e-15, fall: 1e-15 };
        Characterised {
            cell: crate::liberty::writer::Cell { name: "cell".to_string(), area: 0.0, pins: Vec::new() },
            pins: Pins { input: same, enable: same, z: same, resistance: same },
            inputs: Vec::new(),
            disable: Vec::new(),
            misses,
            arcs: Vec::new(),
            checked: Default::default(),
            points: Vec::new(),
            index: Vec::new(),
            jobs: 0,
            simulated: 0,
            roles: Default::default(),
            cpu: 0.0,
            load_cpu: 0.0,
        }
    }

    fn miss(kind: ArcKind, edge: Edge, table_ps: f64, probe_ps: f64, source: Source) -> ArcMiss {
        use crate::characterise::refine::Miss;
        let error = (table_ps - probe_ps).abs() * 1e-12;
        let miss = Miss {
            quantity: 0,
            x: 1.5e-9,
            y: 39.52e-15,
            table: table_ps * 1e-12,
            probe: probe_ps * 1e-12,
            error_pct: 100.0 * (table_ps - probe_ps).abs() / probe_ps,
            error_abs: error,
        };
        ArcMiss { kind, related: None, edge, miss, source }
    }

    #[test]
    fn left_out_lines_name_each_edge_with_its_worst_point_in_either_order() {
        // 4.12 ps on 57.86 ps is 2.06 times 2 ps; 9 ps on 400 ps is 0.45 times 20 ps
        let worst = miss(ArcKind::Combinational, Edge::Fall, 61.98, 57.86, Source::Probe);
        let large_but_within = miss(ArcKind::Combinational, Edge::Fall, 409.0, 400.0, Source::Direct);
        let other = miss(ArcKind::ThreeStateEnable, Edge::Rise, 30.0, 20.0, Source::Direct);
        for misses in [
            vec![worst.clone(), large_but_within.clone(), other.clone()],
            vec![other.clone(), large_but_within.clone(), worst.clone()],
        ] {
            let lines = left_out_lines(&characterised(misses), "ff_n40C_1v95");
            assert_eq!(
                lines,
                [
                    "cell/ff_n40C_1v95/combinational/fall: 2 points outside 5 % or 2 ps; worst 4.12 ps (7.12 %) on delay at 1.5 ns, 39.52 fF (refinement probe)",
                    "cell/ff_n40C_1v95/three_state_enable/rise: 1 point outside 5 % or 2 ps; worst 10.00 ps (50.00 %) on delay at 1.5 ns, 39.52 fF (direct run)",
                ]
            );
        }
        assert!(left_out_lines(&characterised(Vec::new()), "tt_025C_1v80").is_empty());
    }

    #[test]
    fn totals_of_no_cell_give_no_negative_zero() {
        let line = totals_line(&[], 3.0);
        assert_eq!(line, "simulated 0 points in 0 ngspice jobs, 0 core-seconds (0.0 a cell and corner), 3 s wall");
    }
}
