"""How often ngspice stops with 'timestep too small' on a chain of the kit's MOS alone.

Runs benches/sim/hv_chain.sp (twenty inverters, 20 us at 12.8 MHz) at eight clock phases for
each case below and prints, per case, how many of the eight runs stopped. The phases move the
clock's first edge by 0 to 2.59 ns, so the eight runs take different time steps through the
same circuit. A run that neither finishes nor stops (a crash, a time-out) is an error.

    python3 flow/ngspice_stops.py [-j N] [--out DIR]

Cases: the hv chain at 3.3 V under the macro benches' integration (trap, reltol 5e-4) and under
the sign-off default (gear, reltol 1e-4); the same hv chain at 1.2 V; the chain built of
sg13_lv MOS (L = 0.13 um) at 1.2 V. docs/failures.md, entry 17, records what it printed.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sim" / "hv_chain.sp"
PHASES = [0.37 * k for k in range(8)]
CASES = {
    "hv 3.3 V, trap reltol 5e-4": ("hv", 3.3, "method=trap reltol=5e-4"),
    "hv 3.3 V, gear reltol 1e-4": ("hv", 3.3, "method=gear reltol=1e-4"),
    "hv 1.2 V, trap reltol 5e-4": ("hv", 1.2, "method=trap reltol=5e-4"),
    "lv 1.2 V, trap reltol 5e-4": ("lv", 1.2, "method=trap reltol=5e-4"),
}


def spiceinit(pdk_root: str) -> str:
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    for n in names:
        if not (osdi / n).is_file():
            raise SystemExit(f"ngspice_stops: {osdi / n} is missing (PDK_ROOT={pdk_root})")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi / n}\n" for n in names)


def make_deck(kind: str, vsup: float, options: str, phase: float, pdk_root: str) -> str:
    text = DECK.read_text()
    if ".option OPTIONS" not in text or ".param phase=0 vsup=3.3" not in text:
        raise SystemExit(f"ngspice_stops: {DECK} lacks its OPTIONS or parameter line")
    text = text.replace(".option OPTIONS", f".option {options}")
    text = text.replace(".param phase=0 vsup=3.3", f".param phase={phase:.2f} vsup={vsup}")
    if kind == "lv":
        text = text.replace("sg13_hv_nmos w=1u l=0.45u", "sg13_lv_nmos w=1u l=0.13u")
        text = text.replace("sg13_hv_pmos w=2u l=0.45u", "sg13_lv_pmos w=2u l=0.13u")
    corner = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lib = corner / ("cornerMOShv.lib" if kind == "hv" else "cornerMOSlv.lib")
    title, rest = text.split("\n", 1)
    return f"{title}\n.lib {lib} mos_tt\n{rest}"


def run_one(folder: Path, deck: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    try:
        res = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        return "timeout"
    log = res.stdout + res.stderr
    (folder / "run.log").write_text(log)
    if "Timestep too small" in log:
        return "stopped"
    if res.returncode == 0 and "ngspice-" in log and "done" in log:
        return "finished"
    return "error"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-j", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--out", default="build/ngspice_stops")
    args = ap.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    init = spiceinit(pdk_root)
    out = Path(args.out)
    jobs = {}
    with cf.ThreadPoolExecutor(max_workers=args.j) as pool:
        for ci, (name, (kind, vsup, options)) in enumerate(CASES.items()):
            for pi, phase in enumerate(PHASES):
                folder = out / f"case{ci}" / f"phase{pi}"
                folder.mkdir(parents=True, exist_ok=True)
                (folder / ".spiceinit").write_text(init)
                deck = make_deck(kind, vsup, options, phase, pdk_root)
                jobs[pool.submit(run_one, folder, deck)] = (name, pi)
        results: dict[str, list[str]] = {n: [""] * len(PHASES) for n in CASES}
        for fut in cf.as_completed(jobs):
            name, pi = jobs[fut]
            results[name][pi] = fut.result()
    bad = False
    for name, res in results.items():
        stops = res.count("stopped")
        odd = [r for r in res if r not in ("stopped", "finished")]
        bad |= bool(odd)
        print(f"{name}: {stops} of {len(res)} runs stopped ('timestep too small')"
              + (f"; {len(odd)} neither finished nor stopped: {odd}" if odd else ""))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
