"""Area-constrained figure-of-merit sizing of ota1; writes spice/ota1.spice.

Run from the project root:  python3 -m sizing.fom [--area UM2] [--plot]   (make sizing)

Method: A. Agarwal and C. Shekhar, "Figure-of-Merit-Based Area-Constrained Design of
Differential Amplifiers". For a fixed total gate area A of the input pair and its loads
(the devices whose noise reaches the input), the pair gets x*A at minimum L and the loads
(NMOS folding sinks and PMOS top sources, half each) (1-x)*A at long L (section 4, eq. 11).
For each x the script takes from the gm/ID tables (sizing/tables, tt, 27 C):
  UGB  = beta*gm1/(2 pi CL): section 3.3, eq. (7), with the integrator's feedback factor
         beta = Ci1/(Ci1 + Cs1 + Cp) in p2, where Cp is the pair device's own Cgg, so a
         larger pair lowers it; CL = Cfix + Ci1 (Cs1 + Cp)/(Ci1 + Cs1 + Cp).
  Ad   = gm1*Rout of the folded cascode: section 3.4, eq. (8), with gds1 in parallel with
         the sink at the folding node; the NMOS side is multiplied by the cascode's gm/gds
         and, when the plain cascode misses 66 dB (DR2), by the boost amplifier's gain.
  IRN  = input-referred noise density at 1 kHz, eq. (3) with the tables' densities (flicker
         and thermal; eq. (2) is their flicker part): 2 Svg1 + 2 (gmn/gm1)^2 Svgn
         + 2 (gmp/gm1)^2 Svgp, differential.
  FoM  = UGB*Ad/IRN, eq. (1); its x-dependence is eq. (12).
It picks the peak of the FoM among the points with Cp <= 0.4 Cs1 and headroom at ss, -40 C,
1.08 V and at ff, 105 C, 1.08 V (bias currents 1.5x there, DR9), prints the curve, the chosen
point and the loop's state peaks, and writes spice/ota1.spice from sizing/ota1.spice.in.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "tables"
TEMPLATE = ROOT / "sizing" / "ota1.spice.in"
OUTPUT = ROOT / "spice" / "ota1.spice"
COMMAND = "python3 -m sizing.fom (make sizing)"

TABLE_COLUMNS = ["l_um", "vgs", "id_a", "gm_s", "gds_s", "cgg_f", "gm_id", "id_w",
                 "svg_1k", "svg_th"]
CORNER_COLUMNS = ["corner", "dev", "l_um", "vgs", "id_a", "gm_id", "id_w"]
TABLE_W_UM = 10.0  # width of the swept device (sizing/tables.py)

# ---- the design's fixed figures (architecture: loop, capacitors, bias plan) ----
CS1 = 1.5e-12          # 6 units of 250 fF
CI1 = 6.0e-12          # 24 units
CFIX = 0.5e-12         # CMFB sense caps, wiring, cascode and switch junctions at each output (estimate)
CWIRE_SUM = 20e-15     # summing-node wiring and switch junctions (estimate)
VCMI = 0.432           # input common mode at 1.08 V: 2/5 of VDDA (spice/bias.spice)
VOCM, SWING = 0.6, 0.17  # output CM and the y1 peak per side (+-0.34 V differential)
I1 = 15e-6             # pair current per side (tail about 30 uA from 10 uA into ib)
ISINK = 24e-6          # folding sink current per side
ITOP = 9e-6            # top source and cascode-branch current per side
IBOOST = 2e-6          # boost amplifier current
L_PAIR = 0.13          # minimum L (the FoM rule, section 4 conclusion (iii))
L_SINK = 1.0           # long-L NMOS folding sinks (section 4 conclusion (v)); the folding node's headroom bounds it
L_LOAD = 1.0           # long-L PMOS top sources; the top stack's headroom at ff, 105 C, 1.08 V bounds it
L_CASC = 0.5           # cascode L (gain against headroom)
W_NCASC, W_PCASC = 10.0, 32.0
W_BOOST = 4.0
CP_MAX = 0.4 * CS1
PD_DROP = 0.02         # power-down footer drop budget
TAIL_MIN = 0.15        # tail headroom at ss_cold (architecture)
KT_Q = {"ss_cold": 1.380649e-23 * 233.15 / 1.602177e-19, "ff_hot": 1.380649e-23 * 378.15 / 1.602177e-19}
FLICKER_BUDGET_UV = 8.0


class TableError(ValueError):
    """A gm/ID table that is missing, empty or garbled."""


def load_table(path: Path, required: list[str]) -> dict[str, np.ndarray]:
    """Read a CSV table ('#' comment lines, one header line, numeric rows)."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table (make sizing-tables builds it)")
    lines = [ln.strip() for ln in path.read_text().splitlines()]
    lines = [ln for ln in lines if ln and not ln.startswith("#")]
    if not lines:
        raise TableError(f"{path}: empty table (no header, no rows)")
    header = [h.strip() for h in lines[0].split(",")]
    missing = [c for c in required if c not in header]
    if missing:
        raise TableError(f"{path}: missing column(s) {', '.join(missing)}")
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")
    cols: dict[str, list[float]] = {h: [] for h in header}
    for n, ln in enumerate(lines[1:], start=1):
        cells = [c.strip() for c in ln.split(",")]
        if len(cells) != len(header):
            raise TableError(f"{path}: data row {n} has {len(cells)} cells, header has {len(header)}")
        for h, c in zip(header, cells):
            try:
                v = float(c)
            except ValueError:
                raise TableError(f"{path}: data row {n}, column {h}: '{c}' is not a number") from None
            if not math.isfinite(v):
                raise TableError(f"{path}: data row {n}, column {h}: '{c}' is not a finite number")
            cols[h].append(v)
    return {h: np.array(v) for h, v in cols.items()}


class Device:
    """Lookup in a gm/ID table at one of its L values, by current density ID/W."""

    def __init__(self, table: dict[str, np.ndarray]):
        self.t = table

    def at(self, l_um: float, i_a: float, w_um: float) -> dict[str, float]:
        sel = np.isclose(self.t["l_um"], l_um)
        if not sel.any():
            raise TableError(f"L = {l_um} um is not in the table")
        idw = self.t["id_w"][sel]
        order = np.argsort(idw)
        idw = idw[order]
        target = i_a / w_um
        if not (idw[0] <= target <= idw[-1]):
            raise TableError(f"ID/W = {target:.3g} A/um at L = {l_um} um is outside the table")
        x = np.log(idw)

        def f(name: str) -> float:
            return float(np.interp(math.log(target), x, self.t[name][sel][order]))
        k = w_um / TABLE_W_UM
        gm = f("gm_id") * i_a
        return {"gm": gm, "gds": f("gds_s") * k, "cgg": f("cgg_f") * k, "vgs": f("vgs"),
                "gm_id": f("gm_id"), "svg": f("svg_1k") / k, "svg_th": f("svg_th") / k}


class CornerDevice:
    """VGS and gm/ID at a corner (corners.csv), by ID/W."""

    def __init__(self, table: dict[str, np.ndarray]):
        self.t = table

    def at(self, corner: int, dev: int, l_um: float, i_a: float, w_um: float) -> dict[str, float]:
        sel = (self.t["corner"] == corner) & (self.t["dev"] == dev) & np.isclose(self.t["l_um"], l_um)
        if not sel.any():
            raise TableError(f"corner {corner}, dev {dev}, L = {l_um} um is not in corners.csv")
        idw = self.t["id_w"][sel]
        order = np.argsort(idw)
        x = np.log(np.maximum(idw[order], 1e-30))
        t = math.log(i_a / w_um)
        return {"vgs": float(np.interp(t, x, self.t["vgs"][sel][order])),
                "gm_id": float(np.interp(t, x, self.t["gm_id"][sel][order]))}


@dataclass
class Point:
    x: float
    area: float
    w_pair: float
    w_load: float
    w_sink: float
    cp: float
    beta: float
    cl: float
    gm1: float
    ugb: float
    ad: float
    ad_plain: float
    irn: float
    flicker_uv: float
    fom: float
    tail_ss: float
    top_ff: float
    tail_ff: float
    fold_spare: float
    ok_cp: bool
    ok_headroom: bool

    @property
    def feasible(self) -> bool:
        return self.ok_cp and self.ok_headroom


def vsat(gm_id: float, kt_q: float) -> float:
    """Saturation voltage estimate: 2 ID/gm, at least 3 kT/q (weak inversion)."""
    return max(2.0 / gm_id, 3.0 * kt_q)


def evaluate(x: float, area: float, nmos: Device, pmos: Device, corners: CornerDevice,
             boost: bool = True) -> Point:
    a_pair = x * area / 2.0              # per pair device
    a_load = (1.0 - x) * area / 4.0      # per load device: 2 sinks + 2 top sources
    w1 = a_pair / L_PAIR
    wl = a_load / L_LOAD
    wn = a_load / L_SINK
    p1 = pmos.at(L_PAIR, I1, w1)
    sn = nmos.at(L_SINK, ISINK, wn)
    tp = pmos.at(L_LOAD, ITOP, wl)
    nc = nmos.at(L_CASC, ITOP, W_NCASC)
    pc = pmos.at(L_CASC, ITOP, W_PCASC)
    bn = nmos.at(1.0, IBOOST, W_BOOST)
    bl = pmos.at(L_LOAD, IBOOST, wl * IBOOST / ITOP)
    cp = p1["cgg"] + CWIRE_SUM
    beta = CI1 / (CI1 + CS1 + cp)
    cl = CFIX + CI1 * (CS1 + cp) / (CI1 + CS1 + cp)
    gm1 = p1["gm"]
    ugb = beta * gm1 / (2 * math.pi * cl)                      # eq. (7) in the integrator
    r_fold = 1.0 / (p1["gds"] + sn["gds"])                     # gds1 at the folding node, eq. (8)
    a_boost = bn["gm"] / (bn["gds"] + bl["gds"])
    rn_plain = (nc["gm"] / nc["gds"] + 1.0) * r_fold
    rp = (pc["gm"] / pc["gds"] + 1.0) / tp["gds"]
    ad_plain = gm1 / (1.0 / rn_plain + 1.0 / rp)
    rn = rn_plain * (a_boost if boost else 1.0)
    ad = gm1 / (1.0 / rn + 1.0 / rp)
    s_in = 2 * p1["svg"] + 2 * (sn["gm"] / gm1) ** 2 * sn["svg"] + 2 * (tp["gm"] / gm1) ** 2 * tp["svg"]
    irn = math.sqrt(s_in)                                      # eq. (3), at 1 kHz
    s_th = 2 * p1["svg_th"] + 2 * (sn["gm"] / gm1) ** 2 * sn["svg_th"] + 2 * (tp["gm"] / gm1) ** 2 * tp["svg_th"]
    flicker = math.sqrt(max(s_in - s_th, 0.0) * 1e3 * math.log(100.0)) * 1e6  # 1/f from 100 Hz to 10 kHz
    fom = ugb * ad / irn                                       # eq. (1)
    # headroom: ss, -40 C, 1.08 V: the tail keeps TAIL_MIN under the pair's source
    vdd = 1.08
    p1_ss = corners.at(0, 1, L_PAIR, I1, w1)
    tail_ss = vdd - PD_DROP - (VCMI + p1_ss["vgs"])
    # ff, 105 C, 1.08 V, bias currents 1.5x: the top stack under the highest output, and the tail
    k = 1.5
    tp_ff = corners.at(1, 1, L_LOAD, k * ITOP, wl)
    pc_ff = corners.at(1, 1, L_CASC, k * ITOP, W_PCASC)
    p1_ff = corners.at(1, 1, L_PAIR, k * I1, w1)
    top_ff = vdd - (VOCM + SWING) - vsat(tp_ff["gm_id"], KT_Q["ff_hot"]) - vsat(pc_ff["gm_id"], KT_Q["ff_hot"])
    tail_ff = vdd - PD_DROP - (VCMI + p1_ff["vgs"]) - vsat(8.0, KT_Q["ff_hot"])
    # folding node (set by the boost amplifier's VGS) over the sink's saturation voltage, both corners
    bot = min(corners.at(c, 0, 1.0, kc * IBOOST, W_BOOST)["vgs"]
              - vsat(corners.at(c, 0, L_SINK, kc * ISINK, wn)["gm_id"], KT_Q[name])
              for c, kc, name in ((0, 1.0, "ss_cold"), (1, 1.5, "ff_hot")))
    ok_head = tail_ss >= TAIL_MIN and top_ff >= 0.0 and tail_ff >= 0.0 and bot >= 0.0
    return Point(x, area, w1, wl, wn, cp, beta, cl, gm1, ugb, ad, ad_plain, irn, flicker, fom,
                 tail_ss, top_ff, tail_ff, bot, cp <= CP_MAX, ok_head)


def pick_peak(xs: np.ndarray, fom: np.ndarray, feasible: np.ndarray) -> int:
    """Index of the largest FoM among the feasible points."""
    xs = np.asarray(xs, dtype=float)
    fom = np.asarray(fom, dtype=float)
    feasible = np.asarray(feasible, dtype=bool)
    if xs.shape != fom.shape or fom.shape != feasible.shape or xs.size == 0:
        raise ValueError("x, FoM and feasibility must be non-empty and of one length")
    if not feasible.any():
        raise ValueError("no point of the sweep meets the constraints")
    masked = np.where(feasible, fom, -np.inf)
    return int(np.argmax(masked))


def loop_peaks(n: int = 1 << 15, amp: float = 0.25, seed: int = 1) -> tuple[float, float]:
    """Step the architecture's loop equations for a sine of amplitude amp (-6 dBFS = 0.25 V)
    at 51 fs/2^17; returns the peak |y1| and |y2| (differential volts)."""
    a1, b2, c2, vr = 0.25, 0.5, 0.25, 0.5
    rng = np.random.default_rng(seed)
    y1 = y2 = 0.0
    y1max = y2max = 0.0
    f = 51.0 / (1 << 17)
    ph = rng.uniform(0, 2 * math.pi)
    for k in range(n):
        u = amp * math.sin(2 * math.pi * f * k + ph)
        v = 1.0 if y2 >= 0 else -1.0
        y1, y2 = y1 + a1 * (u - v * vr), y2 + b2 * y1 - c2 * v * vr
        y1max = max(y1max, abs(y1))
        y2max = max(y2max, abs(y2))
    return y1max, y2max


def sizes(pt: Point) -> dict[str, str]:
    """Device sizes for the template: pair in fingers of at most 10 um, loads and mirrors."""
    ng1 = max(2, 2 * math.ceil(pt.w_pair / 20.0))
    w1 = round(pt.w_pair / ng1, 1) * ng1
    wl = round(pt.w_load, 1)
    ngl = max(1, math.ceil(wl / 10.0))
    wn = round(pt.w_sink, 1)
    ngn = max(1, math.ceil(wn / 10.0))
    w_pdi = round(wl * 5.0 / 9.0, 2)       # 5 uA bias diode at the top sources' density
    return {
        "w_pair": f"{w1:g}u", "ng_pair": str(ng1),
        "w_sink": f"{wn:g}u", "ng_sink": str(ngn),
        "w_top": f"{wl:g}u", "ng_top": str(ngl),
        "w_nd": f"{round(wn * 10.0 / 24.0, 2):g}u",
        "w_n5": f"{round(wn * 5.0 / 24.0, 2):g}u",
        "w_pdi": f"{w_pdi:g}u",
        "w_tail": f"{round(w_pdi * 6.4, 1):g}u", "ng_tail": str(max(1, math.ceil(w_pdi * 6.4 / 10.0))),
        "w_bl": f"{round(w_pdi * 0.4, 2):g}u",
        "l_load": f"{L_LOAD:g}u", "l_pair": f"{L_PAIR:g}u", "l_sink": f"{L_SINK:g}u", "l_casc": f"{L_CASC:g}u",
    }


def render(template: str, pt: Point, subs: dict[str, str]) -> str:
    head = (f"* GENERATED by {COMMAND} from sizing/ota1.spice.in and the tables in sizing/tables;\n"
            f"* do not edit by hand: change the template or the script and rerun the command.\n"
            f"* Chosen point: A = {pt.area:g} um2, x = {pt.x:.2f}; Cp = {pt.cp * 1e15:.0f} fF, "
            f"beta = {pt.beta:.3f}, CL = {pt.cl * 1e12:.2f} pF, gm1 = {pt.gm1 * 1e6:.0f} uS,\n"
            f"* UGB = {pt.ugb / 1e6:.1f} MHz, Ad = {20 * math.log10(pt.ad):.1f} dB "
            f"(plain cascode {20 * math.log10(pt.ad_plain):.1f} dB), IRN(1 kHz) = {pt.irn * 1e9:.1f} nV/rtHz, "
            f"flicker 100 Hz-10 kHz = {pt.flicker_uv:.1f} uVrms (table estimates at tt, 27 C).\n")
    body = template.split("\n", 1)[1] if template.startswith("* Template") else template
    for k, v in subs.items():
        body = body.replace("{" + k + "}", v)
    if "{" in body.split(".subckt", 1)[1]:
        raise ValueError("template placeholder left unfilled")
    return head + body


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--area", type=float, default=None,
                    help="total gate area A of pair and loads, um2 (default: set by the flicker budget)")
    ap.add_argument("--plot", action="store_true", help="write build/sizing/fom.png")
    ap.add_argument("--no-write", action="store_true", help="print only")
    args = ap.parse_args(argv)
    try:
        nmos = Device(load_table(TABLES / "sg13_lv_nmos.csv", TABLE_COLUMNS))
        pmos = Device(load_table(TABLES / "sg13_lv_pmos.csv", TABLE_COLUMNS))
        corners = CornerDevice(load_table(TABLES / "corners.csv", CORNER_COLUMNS))
    except TableError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    xs = np.round(np.arange(0.20, 0.901, 0.01), 2)

    def sweep(area: float):
        pts = [evaluate(float(x), area, nmos, pmos, corners) for x in xs]
        fom = np.array([p.fom for p in pts])
        ok = np.array([p.feasible for p in pts])
        return pts, fom, ok, pick_peak(xs, fom, ok)

    try:
        if args.area is None:
            # A starts at 120 um2 (architecture) and grows in 20 um2 steps while the chosen
            # point's flicker estimate misses its budget and each step still lowers it by 5% or
            # more; it stops too where Cp <= 0.4 Cs1 and headroom leave no feasible point.
            print("area scan (each A at its own FoM peak under the constraints):")
            print("  A/um2   x    Cp/fF  beta   flicker/uV")
            best = None
            for area in np.arange(120.0, 401.0, 20.0):
                try:
                    pts, fom, ok, i = sweep(float(area))
                except ValueError:
                    print(f"  {area:5.0f}   no feasible point")
                    break
                p = pts[i]
                print(f"  {area:5.0f}  {p.x:4.2f} {p.cp * 1e15:6.0f} {p.beta:6.3f} {p.flicker_uv:8.1f}")
                if best is not None and p.flicker_uv > 0.95 * best[1]:
                    break
                best = (float(area), p.flicker_uv)
                if p.flicker_uv <= FLICKER_BUDGET_UV:
                    break
            if best is None:
                print("error: no area gives a feasible point", file=sys.stderr)
                return 1
            args.area = best[0]
            print(f"A = {args.area:g} um2 ({'meets' if best[1] <= FLICKER_BUDGET_UV else 'misses'} "
                  f"the {FLICKER_BUDGET_UV:g} uVrms flicker budget)")
        pts, fom, ok, i = sweep(args.area)
    except ValueError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    pt = pts[i]
    print(f"FoM sweep, A = {args.area:g} um2 (pair at L = {L_PAIR} um, sinks at L = {L_SINK} um, "
          f"top sources at L = {L_LOAD} um); "
          f"FoM normalised to its peak")
    print("   x   FoM   Cp/fF  beta   UGB/MHz  Ad/dB  plain/dB  IRN/(nV/rtHz)  flicker/uV  tail_ss  top_ff  ok")
    for p in pts:
        print(f"{p.x:5.2f} {p.fom / fom.max():5.3f} {p.cp * 1e15:6.0f} {p.beta:6.3f} {p.ugb / 1e6:8.2f} "
              f"{20 * math.log10(p.ad):6.1f} {20 * math.log10(p.ad_plain):8.1f} {p.irn * 1e9:12.1f} "
              f"{p.flicker_uv:11.1f} {p.tail_ss:8.3f} {p.top_ff:7.3f}  {'yes' if p.feasible else 'no'}")
    print(f"chosen: x = {pt.x:.2f} (pair {pt.x * args.area:.1f} um2, W = {pt.w_pair:.1f} um per device; "
          f"sinks W = {pt.w_sink:.2f} um at L = {L_SINK} um, top sources W = {pt.w_load:.2f} um at L = {L_LOAD} um)")
    print(f"  Cp = {pt.cp * 1e15:.0f} fF (limit {CP_MAX * 1e15:.0f}), beta = {pt.beta:.3f}, "
          f"CL = {pt.cl * 1e12:.2f} pF, gm1 = {pt.gm1 * 1e6:.0f} uS, UGB = {pt.ugb / 1e6:.1f} MHz")
    print(f"  Ad = {20 * math.log10(pt.ad):.1f} dB with boosted NMOS cascodes; "
          f"plain cascode {20 * math.log10(pt.ad_plain):.1f} dB "
          f"({'below' if 20 * math.log10(pt.ad_plain) < 66 else 'at or above'} 66 dB: "
          f"{'gain boost needed (DR2)' if 20 * math.log10(pt.ad_plain) < 66 else 'boost kept for corner margin'})")
    print(f"  IRN(1 kHz) = {pt.irn * 1e9:.1f} nV/rtHz; flicker 100 Hz-10 kHz = {pt.flicker_uv:.1f} uVrms "
          f"(budget {FLICKER_BUDGET_UV:g}{'' if pt.flicker_uv <= FLICKER_BUDGET_UV else ': over'})")
    print(f"  headroom: tail at ss -40 C 1.08 V {pt.tail_ss:.3f} V (>= {TAIL_MIN}); "
          f"top stack spare at ff 105 C 1.08 V {pt.top_ff:.3f} V; tail spare there {pt.tail_ff:.3f} V; "
          f"folding node over the sink's saturation, worst corner {pt.fold_spare:.3f} V")
    y1, y2 = loop_peaks()
    print(f"loop state peaks, -6 dBFS tone: |y1| = {y1:.3f} V, |y2| = {y2:.3f} V (differential)")
    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        out = ROOT / "build" / "sizing" / "fom.png"
        out.parent.mkdir(parents=True, exist_ok=True)
        plt.plot(xs, fom / fom.max(), label="FoM")
        plt.plot(xs[ok], fom[ok] / fom.max(), ".", label="meets Cp and headroom")
        plt.axvline(pt.x, ls="--")
        plt.xlabel("x (share of A in the pair)")
        plt.ylabel("UGB*Ad/IRN (normalised)")
        plt.legend()
        plt.savefig(out, dpi=100)
        print(f"plot: {out.relative_to(ROOT)}")
    if not args.no_write:
        OUTPUT.write_text(render(TEMPLATE.read_text(), pt, sizes(pt)))
        print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
