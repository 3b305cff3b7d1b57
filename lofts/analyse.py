"""python -m lofts analyse: engine tables, CSV and Gm plots of a sizing."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from lofts import engine, sizing
from lofts.devices import Tables
from lofts.tables import TABLES_DIR, TableError

ENGINE_DIR = Path("build/engine")

POINT_COLUMNS = (
    "ictrl_ua", "iref_ua", "ia_ua", "ib_ua", "i11_ua", "i12_ua", "i1_ua", "i2_ua", "p1_sqrt_ua", "p2_sqrt_ua", "m",
    "vg1", "vg2", "vp1", "vp2", "vout", "vrep", "vgload", "gm_us", "gm_eq5_us", "gm_eq9_us", "gm_eq15_us", "s_v",
    "eq11_error_pct", "idd_ua", "idd_ota_core_ua", "idd_gm_control_ua", "idd_bias_ref_ua", "eq7_margin_mv",
    "saturation_margin_mv", "saturation_device", "saturation_failing", "cmfb_ratio", "sigma_gm_us", "gout_us",
    "gout_quad_us", "gout_load_us", "gout_trim_us", "gain_db",
) + engine.FLAGS

ESTIMATE_COLUMNS = ("gm_low_us", "gm_high_us", "idd_gm_high_ua", "k_mid", "hd3_dbc", "offset_mv", "s_v",
                    "sigma_gm_kmin_us", "k_gain", "gain_db", "sign", "converged")

# printed table of the points: heading, column, format
PRINTED = (
    ("vdd", None, "{:4.1f}"),
    ("k", None, "{:6.3f}"),
    ("Ictrl uA", "ictrl_ua", "{:8.2f}"),
    ("I1 uA", "i1_ua", "{:7.1f}"),
    ("I2 uA", "i2_ua", "{:7.1f}"),
    ("I11 uA", "i11_ua", "{:7.2f}"),
    ("I12 uA", "i12_ua", "{:7.3f}"),
    ("P1", "p1_sqrt_ua", "{:6.2f}"),
    ("P2", "p2_sqrt_ua", "{:6.2f}"),
    ("m", "m", "{:6.4f}"),
    ("S V", "s_v", "{:5.3f}"),
    ("Gm uS", "gm_us", "{:7.2f}"),
    ("eq15 uS", "gm_eq15_us", "{:7.2f}"),
    ("idd uA", "idd_ua", "{:6.1f}"),
    ("gout uS", "gout_us", "{:7.3f}"),
    ("gain dB", "gain_db", "{:7.1f}"),
    ("sat mV", "saturation_margin_mv", "{:6.0f}"),
)


def _cell(value, form):
    if isinstance(value, (float, np.floating)) and not math.isfinite(value):
        return "-"
    return form.format(value)


def point_table(points):
    widths = [max(len(heading), len(form.format(0))) for heading, _, form in PRINTED]
    lines = ["  ".join(heading.rjust(width) for (heading, _, _), width in zip(PRINTED, widths)) + "  flags"]
    for index in range(len(points.k)):
        if points.status[index] != "ok":
            values = [_cell(points.vdd[index], PRINTED[0][2]), _cell(points.k[index], PRINTED[1][2])]
            lines.append("  ".join(value.rjust(width) for value, width in zip(values, widths))
                         + f"  not converged: {points.status[index]}")
            continue
        values = [_cell(points.vdd[index], PRINTED[0][2]), _cell(points.k[index], PRINTED[1][2])]
        values += [_cell(points.columns[column][index], form) for _, column, form in PRINTED[2:]]
        flags = [flag for flag in engine.FLAGS if points.columns[flag][index]]
        if points.columns["saturation"][index]:
            flags[flags.index("saturation")] = f"saturation ({points.columns['saturation_device'][index]})"
        lines.append("  ".join(value.rjust(width) for value, width in zip(values, widths)) + "  " + " ".join(flags))
    return lines


def estimate_table(result, limits):
    headings = ("vdd", "Gm low uS", "Gm high uS", "idd uA", "k mid", "HD3 dBc", "offset mV", "S V", "sigma Gm uS",
                "k gain", "gain dB")
    forms = ("{:4.1f}", "{:9.2f}", "{:10.2f}", "{:6.1f}", "{:5.3f}", "{:7.1f}", "{:9.2f}", "{:5.3f}", "{:11.2f}",
             "{:6.3f}", "{:7.1f}")
    figures = (None, "gm_low_us", "gm_high_us", "idd_gm_high_ua", "k_mid", "hd3_dbc", "offset_mv", "s_v",
               "sigma_gm_kmin_us", "k_gain", "gain_db")
    misses = engine.misses(result, limits)
    lines = ["  ".join(headings) + "  misses"]
    for supply, estimate in result.estimates.items():
        values = [_cell(supply if figure is None else estimate[figure], form).rjust(len(heading))
                  for heading, form, figure in zip(headings, forms, figures)]
        missed = [name for name, at, _ in misses if at == supply]
        if not estimate["converged"]:
            missed.append("(points not converged)")
        if not math.isfinite(estimate["k_mid"]):
            missed.append("(no mid-range point)")
        if not math.isfinite(estimate["k_gain"]):
            missed.append(f"(no {engine.GAIN_GM_US:g} uS point)")
        lines.append("  ".join(values) + "  " + " ".join(missed))
    return lines


def report(results, limits):
    lines = []
    for result in results:
        corner = result.corner
        lines.append(f"{corner.name} ({corner.process}, {corner.temperature} C), {result.mode.replace('_', '-')} mode")
        lines.extend(point_table(result.sweep))
        lines.append("")
        lines.extend(estimate_table(result, limits))
        lines.append("")
    return lines


def write_points(results, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("mode", "corner", "kind", "vdd", "k", "status") + POINT_COLUMNS)
        for result in results:
            for kind, points in (("sweep", result.sweep), ("mid", result.mid)):
                for index in range(len(points.k)):
                    row = [result.mode, result.corner.name, kind, f"{points.vdd[index]:g}", f"{points.k[index]:.6g}",
                           points.status[index]]
                    for column in POINT_COLUMNS:
                        value = points.columns[column][index]
                        row.append(_csv(value))
                    writer.writerow(row)


def write_estimates(results, limits, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("mode", "corner", "vdd") + ESTIMATE_COLUMNS + ("misses",))
        for result in results:
            misses = engine.misses(result, limits)
            for supply, estimate in result.estimates.items():
                missed = " ".join(name for name, at, _ in misses if at == supply)
                writer.writerow([result.mode, result.corner.name, f"{supply:g}"]
                                + [_csv(estimate[column]) for column in ESTIMATE_COLUMNS] + [missed])


def _csv(value):
    if isinstance(value, (bool, np.bool_)):
        return "1" if value else "0"
    if isinstance(value, (float, np.floating)):
        return "" if not math.isfinite(value) else f"{value:.6g}"
    return str(value)


def plot(results, limits, folder):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    paths = []
    for corner in limits.corners:
        figure, axes = pyplot.subplots(figsize=(7, 4.5))
        for result in (result for result in results if result.corner == corner):
            sweep = result.sweep
            for supply in limits.supplies:
                chosen = sweep.vdd == supply
                style = "-" if result.mode == "table" else "--"
                axes.plot(sweep.k[chosen], sweep.columns["gm_us"][chosen], style, marker="o", markersize=3,
                          label=f"{result.mode.replace('_', '-')}, {supply:g} V")
                flagged = chosen & np.any([sweep.columns[flag] for flag in engine.FLAGS], axis=0)
                axes.plot(sweep.k[flagged], sweep.columns["gm_us"][flagged], "x", color="red", markersize=8)
        axes.axhline(limits.rows["gm_min"].bound, color="grey", linewidth=0.8)
        axes.axhline(limits.rows["gm_max"].bound, color="grey", linewidth=0.8)
        axes.plot([], [], "x", color="red", label="flagged point")
        axes.set_xlabel("k = ictrl / iref")
        axes.set_ylabel("Gm (uS)")
        axes.set_title(f"{corner.name} ({corner.process}, {corner.temperature} C)")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
        path = Path(folder) / f"gm_{corner.name}.png"
        figure.savefig(path, dpi=110)
        pyplot.close(figure)
        paths.append(path)
    return paths


def main(arguments):
    parser = argparse.ArgumentParser(prog="lofts analyse", description="operating points over the control range")
    parser.add_argument("sizing", type=Path, help="sizing file, for example design/sizing.toml")
    parser.add_argument("--tables", type=Path, default=TABLES_DIR, help="device tables of make tables")
    parser.add_argument("--limits", type=Path, default=engine.LIMITS, help="limits of the specification")
    parser.add_argument("--output", type=Path, default=ENGINE_DIR, help="folder of the CSV files and plots")
    parser.add_argument("--mode", choices=engine.MODES + ("both",), default="both")
    options = parser.parse_args(arguments)

    design = sizing.load(options.sizing)
    limits = engine.read_limits(options.limits)
    try:
        tables = Tables(options.tables, design.kit)
        modes = engine.MODES if options.mode == "both" else (options.mode,)
        results = [result for mode in modes for result in engine.analyse(design, tables, limits, mode)]
    except TableError as error:
        raise engine.EngineError(str(error)) from None

    print("\n".join(report(results, limits)))
    options.output.mkdir(parents=True, exist_ok=True)
    write_points(results, options.output / "points.csv")
    write_estimates(results, limits, options.output / "estimates.csv")
    plot(results, limits, options.output)
    print(f"wrote {os.path.relpath(options.output)}: points.csv, estimates.csv and one Gm plot per corner")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
