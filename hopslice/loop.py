import re
import sys
from pathlib import Path

from .loopgain import combine, phase_margin
from .model import ngspice
from .trim import rewire
from .waves import MeasureError, command_run, cpu_time, post, read_table

ROOT = Path(__file__).resolve().parent.parent
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def open_feedback(text, top="hopslice", tail="xpre_sf", drains=("xp", "xn"), moved={"yp": "fbp", "yn": "fbn"}):
    """The flat extracted macro with the gate of every feedback device (source or drain on the feedback
    tail, the other on X) moved from YP or YN to FBP or FBN, as TOP_open with FBP, FBN, YP and YN as
    ports too. The wiring of the feedback gates stays on YP and YN."""
    lines = text.splitlines()
    header = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{top}\s", line, flags=re.I)]
    if len(header) != 1:
        raise MeasureError(f"the netlist defines {len(header)} subcircuits {top}")
    start = header[0]
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], flags=re.I)), None)
    if end is None:
        raise MeasureError(f"the subcircuit {top} has no .ends")
    found = {net: 0 for net in moved}
    for index in range(start + 1, end):
        words = lines[index].split()
        if len(words) < 6 or words[0][0] not in "Xx" or words[5] not in MOS:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if tail not in (drain, source) or ({drain, source} - {tail}) & set(drains) == set():
            continue
        if gate not in moved:
            raise MeasureError(f"a feedback device has its gate on {gate}, not on {' or '.join(moved)}: {lines[index].strip()}")
        found[gate] += 1
        words[2] = moved[gate]
        lines[index] = " ".join(words)
    missing = [net for net, count in found.items() if not count]
    if missing:
        raise MeasureError(f"no feedback device of {top} has its gate on {', '.join(missing)}")
    ports = " ".join(name.upper() for name in list(moved.values()) + list(moved))
    lines[start] = re.sub(rf"(\.subckt\s+){top}\b", rf"\g<1>{top}_open", lines[start].rstrip(), flags=re.I) + f" {ports}"
    lines[end] = f".ends {top}_open"
    return "\n".join(lines[start:end + 1]) + "\n"


def deck(header, netlist):
    text = (ROOT / "benches" / "loop.sp").read_text()
    text = rewire(text, ".include ../spice/hopslice.spice\n.include blocks.inc\n", f".include {header}\n.include {netlist}\n")
    return rewire(text, ".param vdd=1.2 vcm={vdd-0.3}\n", ".param vcm={vdd-0.3}\n")


def main():
    def measure():
        start = cpu_time()
        run = command_run("loop")
        opened = run.folder / "hopslice_open.spice"
        opened.write_text(open_feedback(Path(run.netlist).read_text()))
        ngspice(run.folder, "loop.sp", deck(run.header, opened))
        table = read_table(run.folder / "loop.txt", ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"])
        gains = [combine(complex(a, b), complex(c, d)) for a, b, c, d in
                 zip(table["tv_re"], table["tv_im"], table["ti_re"], table["ti_im"])]
        return {"loop_gain_dc": f"{gains[0].real:.4g}", "phase_margin_deg": f"{phase_margin(table['frequency'], gains):.2f}",
                "cpu_s": f"{cpu_time() - start:.1f}"}

    return post(measure)


if __name__ == "__main__":
    sys.exit(main())
