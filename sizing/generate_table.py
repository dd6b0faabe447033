import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
DATA = Path(__file__).resolve().parent / "data"
DEVICE_TABLE = DATA / "nmos_lv.csv"
MISMATCH_TABLE = DATA / "nmos_lv_mismatch.csv"
GENERATOR = "sizing/generate_table.py"

CORNERS = {
    "tt": ("mos_tt", 27.0),
    "slow_cold": ("mos_ss", -40.0),
    "slow_hot": ("mos_ss", 105.0),
    "fast_cold": ("mos_ff", -40.0),
    "fast_hot": ("mos_ff", 105.0),
}

# BIAS GRID
LENGTHS = (0.13, 0.2, 0.3, 0.4, 0.5)
GATE_SOURCE = np.round(np.arange(0.25, 0.851, 0.05), 3)
WIDTH = 10.0   # um, four fingers of 2.5 um
FINGERS = 4
SOURCE = 0.2   # V above the bulk, as for a pair over its tail
DRAIN_SOURCE = 0.5
FREQUENCY = 1e9

# MISMATCH SET
MISMATCH_SIZES = ((0.2, 10.0), (0.2, 30.0), (0.2, 60.0),
                  (0.3, 4.0), (0.3, 10.0), (0.3, 20.0), (0.3, 40.0),
                  (0.4, 10.0), (0.4, 30.0), (0.5, 10.0), (0.5, 30.0))
MISMATCH_COPIES = 48
MISMATCH_GATE = 0.55
MISMATCH_SEED = 7


def run_ngspice(deck_text, workdir):
    deck = Path(workdir) / "deck.sp"
    deck.write_text(deck_text)
    # ngspice loads the kit's compact models from a start-up file in the work folder
    models = sorted(Path(MODELS).parent.joinpath("osdi").glob("*.osdi"))
    Path(workdir, ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {model}\n" for model in models))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(workdir), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, env=environment,
                            capture_output=True, text=True, timeout=900)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def device_deck(library, temperature):
    lines = [f"device table {library} {temperature}",
             f".lib {MODELS}/cornerMOSlv.lib {library}",
             f".temp {temperature}",
             "vg g 0 0.5",
             f"vs s 0 {SOURCE}",
             f"vd d 0 {SOURCE + DRAIN_SOURCE}"]

    # One copy is driven at the gate, one at the drain, so that both columns of the
    # admittance matrix come out of the same ac point.
    for index, length in enumerate(LENGTHS):
        lines += [f"vga{index} ga{index} g dc 0 ac 1",
                  f"vda{index} da{index} d dc 0",
                  f"xg{index} da{index} ga{index} s 0 sg13_lv_nmos w={WIDTH}u l={length}u ng={FINGERS}",
                  f"vgb{index} gb{index} g dc 0",
                  f"vdb{index} db{index} d dc 0 ac 1",
                  f"xd{index} db{index} gb{index} s 0 sg13_lv_nmos w={WIDTH}u l={length}u ng={FINGERS}"]

    values = " ".join(str(v) for v in GATE_SOURCE)
    lines += [".control", "set wr_singlescale", "let step = 0",
              f"compose gatelist values {values}", f"let count = {len(GATE_SOURCE)}",
              "while step < count",
              f"  alter vg dc = gatelist[step] + {SOURCE}",
              "  let gatenow = gatelist[step]",
              "  op"]
    for index in range(len(LENGTHS)):
        device = f"@n.xg{index}.nsg13_lv_nmos"
        lines += [f"  let id{index} = {device}[ids]", f"  let gm{index} = {device}[gm]",
                  f"  let gds{index} = {device}[gds]", f"  let vdsat{index} = {device}[vdss]",
                  f"  let vth{index} = {device}[vth]",
                  f"  echo OP {index} $&gatenow $&id{index} $&gm{index} $&gds{index} $&vdsat{index} $&vth{index}"]
    lines += [f"  ac lin 1 {FREQUENCY} {FREQUENCY}"]
    for index in range(len(LENGTHS)):
        lines += [f"  let cgg{index} = imag(i(vga{index}))/(2*pi*{FREQUENCY})",
                  f"  let cgd{index} = -imag(i(vgb{index}))/(2*pi*{FREQUENCY})",
                  f"  let cdd{index} = imag(i(vdb{index}))/(2*pi*{FREQUENCY})",
                  f"  echo AC {index} $&gatenow $&cgg{index} $&cgd{index} $&cdd{index}"]
    lines += ["  let step = step + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_device_output(text, corner):
    operating = {}
    capacitance = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 8 and fields[0] == "OP":
            operating[(int(fields[1]), float(fields[2]))] = [float(v) for v in fields[3:]]
        elif len(fields) == 6 and fields[0] == "AC":
            capacitance[(int(fields[1]), float(fields[2]))] = [float(v) for v in fields[3:]]
    rows = []
    for key in sorted(operating):
        if key not in capacitance:
            raise RuntimeError(f"{corner}: no ac result for point {key}")
        index, gate = key
        ids, gm, gds, vdsat, vth = operating[key]
        # the ac source sits in series with the device, so its current is the negative
        # of the terminal current
        cgg, cgd, cdd = (-c for c in capacitance[key])
        rows.append({"corner": corner, "l_um": LENGTHS[index], "w_um": WIDTH, "ng": FINGERS,
                     "vgs": gate, "vds": DRAIN_SOURCE, "vsb": SOURCE, "id": ids, "gm": gm,
                     "gds": gds, "vdsat": vdsat, "vth": vth, "cgg": cgg, "cgd": cgd, "cdd": cdd})
    expected = len(LENGTHS) * len(GATE_SOURCE)
    if len(rows) != expected:
        raise RuntimeError(f"{corner}: {len(rows)} points instead of {expected}")
    return rows


def mismatch_deck():
    lines = ["mismatch table",
             f".option seed={MISMATCH_SEED}",
             f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch",
             ".temp 27",
             f"vg g 0 {MISMATCH_GATE}",
             "vd d 0 0.5"]
    saves = []
    for size_index, (length, width) in enumerate(MISMATCH_SIZES):
        fingers = max(1, int(round(width / 2.5)))
        for copy in range(MISMATCH_COPIES):
            name = f"xs{size_index}c{copy}"
            lines.append(f"{name} d g 0 0 sg13_lv_nmos w={width}u l={length}u ng={fingers}")
            saves.append(name)
    lines += [".control", "op"]
    for name in saves:
        device = f"@n.{name}.nsg13_lv_nmos"
        lines.append(f"echo MM {name} $&{device}[ids] $&{device}[gm]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_mismatch_output(text):
    currents = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "MM":
            size_index = int(fields[1][2:].split("c")[0])
            currents.setdefault(size_index, []).append((float(fields[2]), float(fields[3])))
    rows = []
    for size_index, (length, width) in enumerate(MISMATCH_SIZES):
        samples = np.array(currents.get(size_index, []))
        if len(samples) != MISMATCH_COPIES:
            raise RuntimeError(f"mismatch size {size_index}: {len(samples)} samples")
        single = np.std(samples[:, 0], ddof=1) / np.mean(samples[:, 1])
        if single <= 0:
            raise RuntimeError("mismatch is not acting: every sample is equal")
        rows.append({"l_um": length, "w_um": width, "samples": MISMATCH_COPIES,
                     "vgs": MISMATCH_GATE, "sigma_pair_mv": 1e3 * np.sqrt(2) * single})
    return rows


def write_table(path, rows):
    DATA.mkdir(exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by {GENERATOR} from ngspice runs of the IHP SG13G2 kit\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in row.items()})


def main():
    rows = []
    with tempfile.TemporaryDirectory() as workdir:
        for corner, (library, temperature) in CORNERS.items():
            print(f"device table at {corner}", flush=True)
            rows += parse_device_output(run_ngspice(device_deck(library, temperature), workdir), corner)
        print("mismatch table at tt", flush=True)
        mismatch = parse_mismatch_output(run_ngspice(mismatch_deck(), workdir))
    write_table(DEVICE_TABLE, rows)
    write_table(MISMATCH_TABLE, mismatch)
    print(f"wrote {DEVICE_TABLE} and {MISMATCH_TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
