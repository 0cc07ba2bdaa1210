# ==============================================================================
# reset.py : Icarus reset test of every kabloc_ctrl output
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from kabloc import spice  # noqa: E402

OUTPUTS = (("band", 5), ("trim", 8), ("icp", 4), ("ring_en", 1), ("ilfd_en", 1),
           ("pump_en", 1), ("div2_sel", 1), ("div2_en", 1), ("div_run", 1), ("chk_run", 1),
           ("hold", 1), ("preset", 1), ("lock", 1), ("lol", 1), ("cal_fault", 1),
           ("codes_valid", 1))
RELEASE_CYCLES = 8
PHASES = (("reset_before_clocks", "reset_clocks_running", "reset_clocks_stopped",
           "release_clocks_stopped")
          + tuple("release_cycle_%d" % cycle for cycle in range(1, RELEASE_CYCLES + 1)))
DONE = "reset_testbench_done"
VALUE_LINE = re.compile(r"^value (\w+) (\w+) ([01xzXZ]+)$")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------

def testbench():
    widths = {width for _, width in OUTPUTS}
    declarations = "\n".join(
        "  logic %s%s;" % ("[%d:0] " % (width - 1) if width > 1 else "",
                          ", ".join(name for name, w in OUTPUTS if w == width))
        for width in sorted(widths, reverse=True))
    displays = "\n".join('    $display("value %%s %s %%b", phase, %s);' % (name, name)
                         for name, _ in OUTPUTS)
    return """`timescale 1ps/1fs

module reset_testbench;

  logic ref_clk = 1'b0, fb_clk = 1'b0, chk_clk = 1'b0;
  logic rst_n = 1'b1, standby = 1'b0, running = 1'b0;
%(declarations)s

  kabloc_ctrl dut (.*);

  // Unrelated periods, so that no two clocks share an edge
  always #1250 if (running) ref_clk = !ref_clk;
  always #1210 if (running) fb_clk  = !fb_clk;
  always #1190 if (running) chk_clk = !chk_clk;

  task automatic report(input string phase);
%(displays)s
  endtask

  initial begin
    #1000;
    rst_n = 1'b0;
    #4000;
    report("reset_before_clocks");

    running = 1'b1;
    #50000;
    report("reset_clocks_running");

    running = 1'b0;
    ref_clk = 1'b0;
    fb_clk  = 1'b0;
    chk_clk = 1'b0;
    #20000;
    report("reset_clocks_stopped");

    rst_n = 1'b1;
    #10000;
    report("release_clocks_stopped");

    running = 1'b1;
    for (int cycle = 1; cycle <= %(cycles)d; cycle++) begin
      @(negedge ref_clk);
      report($sformatf("release_cycle_%%0d", cycle));
    end

    $display("%(done)s");
    $finish;
  end

endmodule
""" % {"declarations": declarations, "displays": displays, "cycles": RELEASE_CYCLES,
       "done": DONE}


# ------------------------------------------------------------------------------
# Icarus run
# ------------------------------------------------------------------------------

def run_icarus(folder, sources):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "reset_testbench.sv"
    bench.write_text(testbench())
    program = folder / "reset_testbench.vvp"
    if program.exists():
        program.unlink()

    compile_line = ["iverilog", "-g2012", "-s", "reset_testbench", "-o", str(program),
                    str(bench)] + [str(source) for source in sources]
    run_line = ["vvp", "-n", str(program)]
    try:
        built = subprocess.run(compile_line, capture_output=True, text=True, cwd=folder)
        if built.returncode != 0 or not program.is_file():
            raise BenchError("iverilog failed:\n%s%s" % (built.stdout, built.stderr))
        ran = subprocess.run(run_line, capture_output=True, text=True, cwd=folder)
    except FileNotFoundError as error:
        raise BenchError("Icarus is not installed: %s" % error) from error
    (folder / "reset.log").write_text(built.stdout + built.stderr + ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError("vvp failed:\n%s%s" % (ran.stdout, ran.stderr))
    return ran.stdout


# ------------------------------------------------------------------------------
# Reading of the values
# ------------------------------------------------------------------------------

def read_values(text):
    """Return {(phase, output): bits}, refusing a log that is incomplete or garbled."""
    widths = dict(OUTPUTS)
    values = {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if line == DONE:
            finished = True
            continue
        if not line.startswith("value"):
            continue
        match = VALUE_LINE.match(line)
        if not match:
            raise BenchError("garbled value line: %r" % line)
        phase, output, bits = match.groups()
        if phase not in PHASES or output not in widths:
            raise BenchError("unexpected value line: %r" % line)
        if len(bits) != widths[output]:
            raise BenchError("%s has %d bits, not %d" % (output, len(bits), widths[output]))
        if (phase, output) in values:
            raise BenchError("%s reported twice in %s" % (output, phase))
        values[(phase, output)] = bits
    if not finished:
        raise BenchError("the testbench did not finish")
    missing = [(phase, name) for phase in PHASES for name, _ in OUTPUTS
               if (phase, name) not in values]
    if missing:
        raise BenchError("no value for %d outputs, first %s in %s"
                         % (len(missing), missing[0][1], missing[0][0]))
    return values


def unknown_outputs(values):
    """Outputs with an x or z bit at any check, in port order."""
    return [name for name, _ in OUTPUTS
            if any(re.search("[xzXZ]", values[(phase, name)]) for phase in PHASES)]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("not run by signoff: SIGNOFF_DIR unset")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no SystemVerilog in %s" % (ROOT / "rtl"))

    unknown = unknown_outputs(read_values(run_icarus(folder, sources)))
    for name in unknown:
        print("unknown after reset: %s" % name, file=sys.stderr)
    spice.print_figures([("unknown_outputs", len(unknown))])


if __name__ == "__main__":
    spice.bench_main(main, "reset")
