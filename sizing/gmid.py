#!/usr/bin/env python3
# ============================================================================
# gmid.py  builds gm/ID tables for sg13_hv MOS from ngspice
# ============================================================================
"""Run gmid.sp for each corner and device and write one CSV per pair.

Columns: length_um, vgs, id_per_um (A/um of width), gm_id (1/V), gain (gm/gds),
vdsat, cgg_per_um2 (F/um2 of gate). Width is 10 um in every run. vdsat is the
model's own saturation voltage (PSP vdss), not VGS - VT.
"""
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WIDTH_UM = 10.0
LENGTHS = ["0.5u", "1u", "2u", "4u", "8u", "10u"]

CORNERS = {
    "tt":      ("mos_tt", 27),
    "ss_cold": ("mos_ss", -40),
    "ff_hot":  ("mos_ff", 125),
}

# nmos sweeps VGS up from 0, pmos down from 0 with the drain below the source
DEVICES = {
    "nmos": ("sg13_hv_nmos", "0.6", "1.5"),
    "pmos": ("sg13_hv_pmos", "-0.6", "-1.5"),
}


def run(out_dir: pathlib.Path, corner: str, device: str) -> pathlib.Path:
    process, temp = CORNERS[corner]
    model, vds, vgmax = DEVICES[device]
    work = out_dir / f"{device}_{corner}"
    work.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "sizing" / "gmid.sp").read_text()
    fields = {"process": process, "temp": str(temp), "device": model, "vds": vds,
              "vgmax": vgmax, "lengths": " ".join(LENGTHS), "out": "sweep"}
    for key, value in fields.items():
        deck = deck.replace(f"@{key}@", value)
    if device == "pmos":
        deck = deck.replace("dc VG 0", "dc VG 0").replace(" 0.01\n", " -0.01\n")
    (work / "run.sp").write_text(deck)
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (work / ".spiceinit").write_text(spiceinit.read_text())
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env,
                            capture_output=True, text=True, timeout=600)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"gmid: ngspice failed for {device} at {corner}, see {work / 'run.log'}")

    table = out_dir / f"{device}_{corner}.csv"
    with table.open("w") as csv:
        csv.write("length_um,vgs,id_per_um,gm_id,gain,vdsat,cgg_per_um2\n")
        for length in LENGTHS:
            data = work / f"sweep_{length}"
            if not data.exists():
                sys.exit(f"gmid: {data} was not written")
            length_um = float(length.rstrip("u"))
            rows = data.read_text().split("\n")[1:]
            for row in rows:
                if not row.strip():
                    continue
                vgs, current, gm, gds, vdsat, cgg = (float(x) for x in row.split())
                if current < 1e-12:
                    continue
                csv.write(f"{length_um:g},{abs(vgs):.3f},{current / WIDTH_UM:.5g},"
                          f"{gm / current:.5g},{gm / max(gds, 1e-15):.5g},{vdsat:.4f},"
                          f"{cgg / (WIDTH_UM * length_um):.5g}\n")
    return table


def main() -> None:
    out_dir = ROOT / "build" / "gmid"
    out_dir.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        for device in DEVICES:
            print(run(out_dir, corner, device))


if __name__ == "__main__":
    main()
