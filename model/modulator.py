# Ratio sequence of the modulator's RTL, from an Icarus run
#
# Every noise and spur figure of the model takes the modulator's ratios
# from rtl/mash111.sv itself, run here in Icarus, and never from a copy
# of its equations.

import string
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MASH = ROOT / "rtl" / "mash111.sv"

# The RTL's fraction word is 16 bits wide. With an odd word a MASH 1-1-1
# repeats every 2^17 cycles.
FRACTION_BITS = 16
# Cycles from reset before the analysed span, so that the loop has left its start
WARM_CYCLES = 8000

BENCH = """\
`timescale 1ps / 1ps

module mash_sequence;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [4:0] ratio;

  mash111 modulator (.clk(clk), .rst_n(rst_n), .int_part(5'd${int_part}),
                     .frac(16'd${frac}), .ratio(ratio));

  initial begin
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    repeat (${count}) begin
      #10 clk = 1'b1;
      #1 $$display("ratio %0d", ratio);
      #9 clk = 1'b0;
    end
    $$finish;
  end

endmodule
"""


class ModulatorError(RuntimeError):
    pass


def parse_ratios(text):
    """Ratios from the lines 'ratio N' of the modulator run, each 4 to 31."""
    ratios = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "ratio":
            continue
        if len(words) != 2 or not words[1].isdigit():
            raise ModulatorError(f"unreadable modulator line: {line!r}")
        ratio = int(words[1])
        if not 4 <= ratio <= 31:
            raise ModulatorError(f"modulator ratio {ratio} is outside 4 to 31")
        ratios.append(ratio)
    return ratios


def rtl_ratios(folder, int_part, frac, count, source=MASH):
    """The modulator's ratio after each of its first count clock edges from reset, from Icarus."""
    if not 0 <= frac < 1 << FRACTION_BITS:
        raise ModulatorError(f"fraction word {frac} is outside 0 to {(1 << FRACTION_BITS) - 1}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "mash_sequence.sv"
    bench.write_text(string.Template(BENCH).substitute(int_part=int_part, frac=frac, count=count))
    program = folder / "mash_sequence.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(bench), str(source)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModulatorError(f"iverilog failed on the modulator: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    if run.returncode != 0:
        raise ModulatorError(f"vvp failed on the modulator: {run.stderr.strip()}")
    ratios = parse_ratios(run.stdout)
    if len(ratios) != count:
        raise ModulatorError(f"the modulator printed {len(ratios)} ratios, {count} expected")
    return ratios


def rtl_pattern(folder, integer, fraction, warm=WARM_CYCLES, source=MASH):
    """The RTL's ratios from reset to the end of one whole period of its pattern after warm cycles, and their mean.

    The run goes on for a second period, which must repeat the first, and
    the period's ratios must add up to its length times integer + fraction / 2^16."""
    span = 1 << (FRACTION_BITS + 1)
    ratios = np.array(rtl_ratios(folder, integer, fraction, warm + 2 * span, source), dtype=int)
    first, second = ratios[warm:warm + span], ratios[warm + span:]
    if not np.array_equal(first, second):
        raise ModulatorError(f"the modulator does not repeat within {span} cycles at fraction {fraction}")
    if int(first.sum()) != integer * span + fraction * (span >> FRACTION_BITS):
        raise ModulatorError(f"the modulator's ratios over one period add up to {int(first.sum())}, not "
                             f"{integer * span + fraction * (span >> FRACTION_BITS)}")
    return ratios[:warm + span], integer + fraction / (1 << FRACTION_BITS)
