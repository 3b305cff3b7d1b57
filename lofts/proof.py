"""Engine Gm against ngspice operating points of the tunable_ota schematic."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lofts import MODELS, engine, kit, sizing, spice
from lofts.devices import Tables
from lofts.netlist import write_atomic
from lofts.tables import TABLES_DIR, TableError
from lofts.topology import TUNABLE_OTA_PORTS

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "tunable_ota.spice"
PROOF_DIR = Path("build/proof")

CORNERS = (
    engine.Corner("tt", "tt", 27),
    engine.Corner("ss", "ss", 27),
    engine.Corner("ff", "ff", 27),
)
VDD = 3.3
POINTS = 12
LEAST_POINTS = 9
LIMIT = 0.15
STEP = 1e-3
# fine sweep that finds the k of the lowest Gm in each mode
SEARCH_POINTS = 57
# a prediction short of the lowest Gm by less than this share still reaches it, because the
# sweep starts on the interpolated crossing and the engine's roots settle only to about 1e-7
REACHED = 1e-6

ROW_PREFIX = "lofts:square_law:"
ROW_WIDTH = 40


class ProofError(RuntimeError):
    pass


@dataclass
class Simulated:
    k: np.ndarray
    gm: np.ndarray
    iref: np.ndarray
    idd: np.ndarray
    s: np.ndarray
    i11: np.ndarray
    i12: np.ndarray


def _device(instance, quantity, cell="xcore"):
    return f"@m.xdut.{cell}.{instance}.m{MODELS['nfet']}[{quantity}]"


PROBES = [_device(instance, quantity) for instance in ("xm3_1", "xm5_1") for quantity in ("vgs", "vth")]
PROBES += [_device(instance, "id", "xcontrol") for instance in ("xm11_1", "xm12_1")]


def deck(design, corner, vdd, k, netlist=NETLIST):
    """ngspice deck of the block at control ratios k, each at zero input and at a STEP differential input."""
    k = np.asarray(k, dtype=float)
    if k.ndim != 1 or len(k) == 0 or not np.all(np.isfinite(k)):
        raise ProofError("the control ratios must be a non-empty list of numbers")
    step = float(np.diff(k).mean()) if len(k) > 1 else 1.0
    if len(k) > 1 and not np.allclose(np.diff(k), step, rtol=1e-6, atol=0):
        raise ProofError("the control ratios must be evenly spaced, because ngspice sweeps them")

    vcm = design.operating["vcm"]
    lines = [
        "* tunable_ota operating points over the control range",
        kit.section(corner.process),
        f".include {netlist}",
        f".temp {corner.temperature}",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vcommon vcm 0 {vcm}",
        "vdiff diff 0 0",
        "einp inp vcm diff 0 0.5",
        "einn inn vcm diff 0 -0.5",
        "vshort outp outn 0",
        "vloop cmfb vgload 0",
        "viref vdd irefsink 0",
        f"vk k 0 {k[0]:.9g}",
        # ictrl is sourced from vdd as k times the current sunk at iref
        "bctrl vdd ictrl i = v(k) * i(viref)",
        "xdut " + " ".join("irefsink" if port == "iref" else port for port in TUNABLE_OTA_PORTS) + " tunable_ota",
        ".control",
        "set filetype=binary",
        "save v(k) v(diff) i(vshort) i(viref) i(vsupply) " + " ".join(PROBES),
        # the stop lies half a step past the last point, so that rounding neither drops nor adds one
        f"dc vk {k[0]:.9g} {k[-1] + 0.5 * step:.9g} {step:.9g} vdiff 0 {STEP:g} {STEP:g}",
        "write dc.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read(vectors, count):
    """Figures at each control ratio from the nested sweep, inputs at zero then at STEP."""
    needed = ["v(k)", "v(diff)", "i(vshort)", "i(viref)", "i(vsupply)"] + PROBES
    missing = [name for name in needed if name not in vectors]
    if missing:
        raise ProofError(f"the sweep lacks {', '.join(missing)}")
    if len(vectors["v(k)"]) != 2 * count:
        raise ProofError(f"the sweep holds {len(vectors['v(k)'])} points, {2 * count} expected")

    def half(name, index):
        return vectors[name][index * count:(index + 1) * count]

    k = half("v(k)", 0)
    if not np.allclose(half("v(k)", 1), k, rtol=1e-9, atol=1e-12):
        raise ProofError("the two halves of the sweep hold different control ratios")
    if not (np.allclose(half("v(diff)", 0), 0.0, rtol=0, atol=1e-9)
            and np.allclose(half("v(diff)", 1), STEP, rtol=1e-6, atol=0)):
        raise ProofError(f"the differential input is not 0 V in the first half and {STEP:g} V in the second")
    overdrive = [half(_device(instance, "vgs"), 0) - half(_device(instance, "vth"), 0)
                 for instance in ("xm3_1", "xm5_1")]
    return Simulated(
        k=k,
        gm=2 * (half("i(vshort)", 1) - half("i(vshort)", 0)) / STEP,
        iref=half("i(viref)", 0),
        idd=-half("i(vsupply)", 0),
        s=overdrive[0] + overdrive[1],
        i11=half(_device("xm11_1", "id", "xcontrol"), 0),
        i12=half(_device("xm12_1", "id", "xcontrol"), 0),
    )


def simulate(design, corner, vdd, k, folder, netlist=NETLIST):
    folder = Path(folder)
    k = np.asarray(k, dtype=float)
    spice.run(deck(design, corner, vdd, k, netlist), folder, name="proof")
    simulated = read(spice.read_raw(folder / "dc.raw"), len(k))
    if not np.allclose(simulated.k, k, rtol=1e-6, atol=1e-9):
        raise ProofError(f"ngspice swept k over {simulated.k}, not {k}")
    simulated.k = k
    return simulated


def ratio_at(design, tables, corner, vdd, gm, mode="table"):
    """k where a mode's prediction first reaches gm."""
    fine = np.linspace(design.control["k_min"], design.control["k_fs"], SEARCH_POINTS)
    predicted = engine.operating_points(design, tables, corner, vdd, fine, mode)
    k = engine.crossing(fine, predicted.columns["gm_us"] * 1e-6, gm)
    if math.isnan(k):
        raise ProofError(f"{corner.name}: the {mode} prediction never reaches {gm * 1e6:g} uS")
    return k


def sweep(design, tables, corner, gm_low, vdd=VDD, points=POINTS):
    """Evenly spaced k from where the lower of the two modes' predictions reaches gm_low up to K_FS."""
    start = min(ratio_at(design, tables, corner, vdd, gm_low, mode) for mode in engine.MODES)
    return np.linspace(start, design.control["k_fs"], points)


def errors(predicted, simulated):
    """Relative error of each prediction; NaN where either side has no figure."""
    predicted = np.asarray(predicted, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        error = predicted / simulated - 1.0
    return np.where(np.isfinite(error) & (simulated > 0), error, np.nan)


def missed(error, limit=LIMIT):
    """Points outside the limit; a point without a figure is a miss."""
    error = np.asarray(error, dtype=float)
    return ~(np.abs(error) <= limit)


def worst(error):
    """Index of the largest error in magnitude; a point without a figure is the worst."""
    error = np.asarray(error, dtype=float)
    if len(error) == 0:
        raise ProofError("no points to compare")
    unknown = np.flatnonzero(~np.isfinite(error))
    if len(unknown):
        return int(unknown[0])
    return int(np.argmax(np.abs(error)))


@dataclass
class Comparison:
    corner: engine.Corner
    mode: str
    k: np.ndarray
    predicted_us: np.ndarray
    simulated_us: np.ndarray
    error: np.ndarray
    status: list
    compared: np.ndarray


def compare(corner, simulated, predictions, gm_low):
    """Each mode's points at the simulated k; points where a mode predicts less than gm_low are not compared."""
    comparisons = []
    for mode, predicted in predictions.items():
        gm = predicted.columns["gm_us"]
        compared = ~(gm < gm_low * 1e6 * (1.0 - REACHED))
        if compared.sum() < LEAST_POINTS:
            raise ProofError(f"{corner.name}, {mode}: {compared.sum()} points at or above "
                             f"{gm_low * 1e6:g} uS, at least {LEAST_POINTS} needed")
        comparisons.append(Comparison(corner, mode, simulated.k, gm, simulated.gm * 1e6,
                                      errors(gm, simulated.gm * 1e6), predicted.status, compared))
    return comparisons


def second(corner, vdd, simulated, predicted, gm_mid):
    """Engine Iref, S at the point nearest mid-range Gm and idd at the last point, beside ngspice."""
    if any(state != "ok" for state in predicted.status):
        raise ProofError(f"{corner.name}: engine points not solved: {predicted.status}")
    mid = int(np.argmin(np.abs(simulated.gm - gm_mid)))
    return {
        "corner": corner.name, "vdd": vdd,
        "iref_ua": (predicted.columns["iref_ua"][0], simulated.iref[0] * 1e6),
        "k_s": simulated.k[mid],
        "s_v": (predicted.columns["s_v"][mid], simulated.s[mid]),
        "k_idd": simulated.k[-1],
        "idd_ua": (predicted.columns["idd_ua"][-1], simulated.idd[-1] * 1e6),
        "i11_ua": (predicted.columns["i11_ua"][-1], simulated.i11[-1] * 1e6),
        "i12_ua": (predicted.columns["i12_ua"][-1], simulated.i12[-1] * 1e6),
        "loop_open": bool(predicted.columns["loop_open"][-1]),
    }


def second_table(figures):
    lines = [" corner  vdd  Iref uA engine  ngspice      k  S V engine  ngspice      k  idd uA engine  ngspice"]
    for entry in figures:
        lines.append(f"{entry['corner']:>7}  {entry['vdd']:3.1f}  {entry['iref_ua'][0]:14.3f}  "
                     f"{entry['iref_ua'][1]:7.3f}  {entry['k_s']:5.3f}  {entry['s_v'][0]:10.3f}  "
                     f"{entry['s_v'][1]:7.3f}  {entry['k_idd']:5.3f}  {entry['idd_ua'][0]:13.1f}  "
                     f"{entry['idd_ua'][1]:7.1f}")
    return lines


def row_key(corner, k):
    return f"{ROW_PREFIX}{corner.name}_k{k:.2f}"


def square_law_rows(comparisons):
    """Pending rows of the square-law points outside the limit."""
    rows = []
    for comparison in comparisons:
        if comparison.mode != "square_law":
            continue
        outside = missed(comparison.error) & comparison.compared
        for index in np.flatnonzero(outside):
            key = row_key(comparison.corner, comparison.k[index])
            if math.isnan(comparison.error[index]):
                reason = f"square-law point not solved ({comparison.status[index]})"
            else:
                reason = (f"square-law Gm {comparison.error[index] * 100:+.1f} % from ngspice "
                          f"({comparison.predicted_us[index]:.1f} against {comparison.simulated_us[index]:.1f} uS)")
            rows.append((key, reason))
    return rows


ROW = re.compile(r"^(\S+)\s+(.*)$")


def rewrite_pending(path, rows):
    """Replace the square-law rows of a pending list, keeping every other row and its order."""
    path = Path(path)
    lines = path.read_text().splitlines()
    kept = []
    for line in lines:
        match = ROW.match(line)
        if line.strip() and not match:
            raise ProofError(f"{path}: unparsed line {line!r}")
        if match and match.group(1).startswith(ROW_PREFIX):
            continue
        kept.append(line)
    kept += [f"{key:<{ROW_WIDTH}}{reason}" for key, reason in rows]
    write_atomic(path, "\n".join(kept) + "\n")


def pending_rows(path):
    """Square-law rows of a pending list, with the error each names."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        match = ROW.match(line)
        if not match or not match.group(1).startswith(ROW_PREFIX):
            continue
        if match.group(1).endswith("*"):
            raise ProofError(f"{path}: {match.group(1)} names no point")
        found = re.search(r"Gm ([+-]\d+\.\d) % from ngspice", match.group(2))
        rows[match.group(1)] = float(found.group(1)) / 100 if found else math.nan
    return rows


def table(comparisons):
    lines = []
    for comparison in comparisons:
        corner = comparison.corner
        lines.append(f"{corner.name} ({corner.process}, {corner.temperature} C, {VDD:g} V), "
                     f"{comparison.mode.replace('_', '-')} mode")
        lines.append("      k  engine uS  ngspice uS  error %")
        for index in range(len(comparison.k)):
            if not comparison.compared[index]:
                note = "  below the lowest Gm, not compared"
            elif missed(comparison.error[index:index + 1])[0]:
                note = "  miss"
            else:
                note = ""
            lines.append(f"{comparison.k[index]:7.3f}  {comparison.predicted_us[index]:9.2f}  "
                         f"{comparison.simulated_us[index]:10.2f}  {comparison.error[index] * 100:7.2f}{note}")
        chosen = np.flatnonzero(comparison.compared)
        index = chosen[worst(comparison.error[chosen])]
        lines.append(f"worst error {comparison.error[index] * 100:+.2f} % at k = {comparison.k[index]:.3f}")
        lines.append("")
    return lines


def write_points(comparisons, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "mode", "vdd", "k", "engine_us", "ngspice_us", "error_pct", "compared", "status"))
        for comparison in comparisons:
            for index in range(len(comparison.k)):
                writer.writerow([comparison.corner.name, comparison.mode, f"{VDD:g}", f"{comparison.k[index]:.6g}",
                                 f"{comparison.predicted_us[index]:.6g}", f"{comparison.simulated_us[index]:.6g}",
                                 f"{comparison.error[index] * 100:.4g}", int(comparison.compared[index]),
                                 comparison.status[index]])


def plot(comparisons, folder):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    names = list(dict.fromkeys(comparison.corner.name for comparison in comparisons))
    figure, axes = pyplot.subplots(1, len(names), figsize=(4 * len(names), 3.8), sharey=True, squeeze=False)
    for axis, name in zip(axes[0], names):
        chosen = [comparison for comparison in comparisons if comparison.corner.name == name]
        axis.plot(chosen[0].k, chosen[0].simulated_us, "o", color="black", markersize=4, label="ngspice")
        for comparison in chosen:
            style = "-" if comparison.mode == "table" else "--"
            axis.plot(comparison.k, comparison.predicted_us, style, label=comparison.mode.replace("_", "-"))
        axis.set_title(f"{name}, 27 C, {VDD:g} V")
        axis.set_xlabel("k = ictrl / iref")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("Gm (uS)")
    axes[0][0].legend(fontsize=7)
    figure.tight_layout()
    path = Path(folder) / "gm_proof.png"
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path


def prove(design, tables, limits, folder, corners=CORNERS):
    gm_low = limits.rows["gm_min"].bound * 1e-6
    gm_mid = limits.gm_mid_us * 1e-6
    comparisons, figures = [], []
    for corner in corners:
        k = sweep(design, tables, corner, gm_low)
        simulated = simulate(design, corner, VDD, k, Path(folder) / corner.name)
        predictions = {mode: engine.operating_points(design, tables, corner, VDD, k, mode) for mode in engine.MODES}
        comparisons += compare(corner, simulated, predictions, gm_low)
        figures.append(second(corner, VDD, simulated, predictions["table"], gm_mid))

    # Iref and S at mid-range Gm at every corner and supply of the limits
    done = {(entry["corner"], entry["vdd"]) for entry in figures}
    for corner in limits.corners:
        for vdd in limits.supplies:
            if (corner.name, vdd) in done:
                continue
            k = [ratio_at(design, tables, corner, vdd, gm_mid)]
            simulated = simulate(design, corner, vdd, k, Path(folder) / f"{corner.name}_{vdd:g}")
            predicted = engine.operating_points(design, tables, corner, vdd, k)
            figures.append(second(corner, vdd, simulated, predicted, gm_mid))
    return comparisons, figures


def main(arguments):
    parser = argparse.ArgumentParser(prog="lofts proof", description="engine Gm against ngspice")
    parser.add_argument("sizing", type=Path, help="sizing file, for example design/sizing.toml")
    parser.add_argument("--tables", type=Path, default=TABLES_DIR, help="device tables of make tables")
    parser.add_argument("--limits", type=Path, default=engine.LIMITS, help="limits of the specification")
    parser.add_argument("--output", type=Path, default=PROOF_DIR,
                        help="folder of the runs, points.csv and gm_proof.png")
    parser.add_argument("--pending", type=Path, help="pending list whose square-law rows are rewritten")
    options = parser.parse_args(arguments)

    design = sizing.load(options.sizing)
    limits = engine.read_limits(options.limits)
    try:
        tables = Tables(options.tables, design.kit)
        comparisons, figures = prove(design, tables, limits, options.output)
    except (TableError, spice.SpiceError) as error:
        raise ProofError(str(error)) from None

    print("\n".join(table(comparisons) + second_table(figures)))
    write_points(comparisons, options.output / "points.csv")
    plot(comparisons, options.output)
    if options.pending:
        rewrite_pending(options.pending, square_law_rows(comparisons))
        print(f"rewrote the square-law rows of {options.pending}")
    table_misses = sum(int((missed(c.error) & c.compared).sum()) for c in comparisons if c.mode == "table")
    if table_misses:
        print(f"lofts: {table_misses} table-mode points lie outside {LIMIT:.0%} of ngspice", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
