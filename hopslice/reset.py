import re
import sys

from .icarus import ROOT, simulate
from .waves import MeasureError, cpu_time, post, run_folder

OUTPUTS = (("DAC", 6), ("HALF", 1), ("CODE", 6), ("DONE", 1))
MODES = ("stopped", "unknown", "running")
SAMPLE = re.compile(r"^sample mode=(\w+) t=(\d+) DAC=(\S+) HALF=(\S+) CODE=(\S+) DONE=(\S+)$")


def unknown_bits(lines):
    """Output bits of hs_trim seen unknown in any sample of the reset test, and the samples a mode."""
    unknown = set()
    samples = {mode: 0 for mode in MODES}
    ended = False
    for number, line in enumerate(lines, 1):
        if ended:
            raise MeasureError(f"line {number} follows the end of the test: '{line}'")
        if line == "end":
            ended = True
            continue
        match = SAMPLE.match(line)
        if not match:
            raise MeasureError(f"line {number} is not a sample: '{line}'")
        mode = match.group(1)
        if mode not in samples:
            raise MeasureError(f"line {number} names an unknown clock mode '{mode}'")
        samples[mode] += 1
        for (pin, width), value in zip(OUTPUTS, match.groups()[2:]):
            if len(value) != width or not re.fullmatch(r"[01xzXZ]+", value):
                raise MeasureError(f"line {number}: {pin} is '{value}', not {width} bits")
            for position, level in enumerate(value):
                if level not in "01":
                    bit = width - 1 - position
                    unknown.add(f"{pin}[{bit}]" if width > 1 else pin)
    if not ended:
        raise MeasureError("the reset test ended early")
    empty = [mode for mode, count in samples.items() if not count]
    if empty:
        raise MeasureError(f"no sample with TCLK {', '.join(empty)}")
    return sorted(unknown), samples


def main():
    def measure():
        start = cpu_time()
        folder = run_folder()
        lines = simulate(folder, "reset", "reset_tb", [ROOT / "benches" / "logic" / "reset_tb.sv", ROOT / "rtl" / "hs_trim.sv"])
        unknown, samples = unknown_bits(lines)
        for bit in unknown:
            print(f"note: {bit} is unknown in reset")
        return {
            "unknown_outputs": len(unknown),
            "outputs_checked": sum(width for _, width in OUTPUTS),
            "clock_modes": len(samples),
            "samples": sum(samples.values()),
            "cpu_s": round(cpu_time() - start, 1),
        }

    return post(measure)


if __name__ == "__main__":
    sys.exit(main())
