#!/usr/bin/env python3
import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kagelo.loopgain import ROW, LoopError, table  # noqa: E402

HEADINGS = {
    "band": "band", "icp_up_ua": "Icp up (uA)", "icp_dn_ua": "Icp down (uA)", "r_kohm": "R (kOhm)",
    "c2_pf": "C2 (pF)", "pole_mhz": "pole (MHz)", "kvco_mhz_v": "Kvco (MHz/V)", "vlock_v": "Vlock (V)",
    "gain_ratio": "Icp R Kvco / design", "analysis_bw_mhz": "analysis bw, dc Icp (MHz)",
    "analysis_pm_deg": "analysis pm, dc Icp (deg)", "bw_mhz": "model bw (MHz)", "pm_deg": "model pm (deg)",
}


def corners(limits):
    data = tomllib.loads(Path(limits).read_text())
    names = [corner["name"] for corner in data.get("corner", [])]
    if not names:
        raise LoopError(f"{limits} names no corners")
    return names


def main():
    parser = argparse.ArgumentParser(description="loop-parameter table from a run of the model bench")
    parser.add_argument("folder", help="signoff run folder, such as build/signoff/kagelo")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "kagelo.limits.toml"))
    args = parser.parse_args()
    names = corners(args.limits)
    rows = table(args.folder, names)
    print("| corner | " + " | ".join(HEADINGS[name] for name in ROW) + " |")
    print("|---" * (len(ROW) + 1) + "|")
    for corner in names:
        cells = [f"{int(rows[corner][name])}" if name == "band" else f"{rows[corner][name]:.4g}" for name in ROW]
        print(f"| {corner} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    try:
        main()
    except LoopError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        sys.exit(1)
