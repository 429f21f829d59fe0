use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::characterise::direct::Comparison;
use crate::characterise::flow::{ArcSummary, Characterised};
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
    cell.misses.iter().map(|miss| (miss.kind, miss.edge)).collect::<BTreeSet<_>>().len()
}

pub fn cell_line(cell: &Characterised, corner: &str) -> String {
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
    let cpu: f64 = done.iter().map(|(_, cell)| cell.cpu).sum();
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
    spec: &Path,
    set: &str,
    headers: &[(String, PathBuf, bool)],
    done: &[(String, Characterised)],
    disable: &Disable,
    wall: f64,
    workers: usize,
) -> String {
    let limits = Limits::project();
    let mut text = String::new();
    let _ = writeln!(text, "# Characterisation of {} (set {})\n", spec.display(), set);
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

    text.push_str(
        "\n## Cost\n\n| cell | corner | points | jobs | core-seconds |\n| --- | --- | ---: | ---: | ---: |\n",
    );
    for (corner, cell) in done {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:.1} |",
            cell.cell.name, corner, cell.simulated, cell.jobs, cell.cpu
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
                summary.kind.name(),
                summary.edge,
                if summary.written { "yes" } else { "no" },
                worst_text(summary),
                summary.over_aim,
                summary.over_bound
            );
        }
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
                    summary.kind.name(),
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
}
