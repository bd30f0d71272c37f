import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "wanstep_logic"

# port name and width of every output
OUTPUTS = {
    "bank": 5, "code": 4, "div_rst_n": 1, "preset": 1, "pfd_en": 1, "inj_en": 1, "trk": 1, "trk_en": 1,
    "lock": 1, "loss": 1, "cal_fail": 1, "state": 3,
}
ADDRESSES = range(4)

BENCH = """\
`timescale 1ns/1ps
module reset_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] addr = 2'd0;
    logic [7:0] wdata = 8'd0;
    logic       write = 1'b0;
    logic       div_clk = 1'b0;
    logic       wide = 1'b0;
    logic       slope = 1'b0;
    logic [7:0] rdata;
    logic [4:0] bank;
    logic [3:0] code;
    logic [2:0] state;
    logic       div_rst_n, preset, pfd_en, inj_en, trk, trk_en, lock, loss, cal_fail;

    wanstep_logic dut (.*);

    always #5 clk = !clk;

    initial begin
        repeat (8) @(posedge clk);
        #2 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
{prints}
        for (int a = 0; a < 4; a++) begin
            addr = a[1:0];
            #1 $display("rdata%0d %b", a, rdata);
        end
        $display("done");
        $finish;
    end
endmodule
"""


def testbench():
    prints = "\n".join(f'        $display("{name} %b", {name});' for name in OUTPUTS)
    return BENCH.replace("{prints}", prints)


def unknown_bits(log):
    """Unknown bits of every output in the simulator's log; a missing or malformed line raises ValueError."""
    expected = dict(OUTPUTS)
    expected.update({f"rdata{address}": 8 for address in ADDRESSES})
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) ([01xzXZ]+)", line.strip())
        if match and match.group(1) in expected:
            if match.group(1) in values:
                raise ValueError(f"{match.group(1)} printed twice")
            values[match.group(1)] = match.group(2)
    if "done" not in log.split():
        raise ValueError("the simulation did not finish")
    for name, width in expected.items():
        if name not in values:
            raise ValueError(f"no value for {name}")
        if len(values[name]) != width:
            raise ValueError(f"{name} has {len(values[name])} bits, expected {width}")
    return {name: sum(bit in "xzXZ" for bit in value) for name, value in values.items()}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    work.mkdir(parents=True, exist_ok=True)
    bench = work / "reset_tb.sv"
    bench.write_text(testbench())
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        print("reset: no RTL under rtl/", file=sys.stderr)
        return 1

    image = work / "reset_tb.vvp"
    steps = [["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(bench), *sources],
             ["vvp", "-n", str(image)]]
    log = ""
    for step in steps:
        try:
            result = subprocess.run(step, capture_output=True, text=True, cwd=work)
        except FileNotFoundError:
            print(f"reset: {step[0]} not found", file=sys.stderr)
            return 1
        (work / f"{step[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            print(f"reset: {step[0]} failed with exit {result.returncode}", file=sys.stderr)
            print(result.stdout + result.stderr, file=sys.stderr)
            return 1
        log = result.stdout

    if not log.strip():
        print("reset: vvp printed nothing", file=sys.stderr)
        return 1
    try:
        unknown = unknown_bits(log)
    except ValueError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    for name, count in unknown.items():
        if count:
            print(f"unknown after reset: {name} ({count} bits)")
    print(f"unknown_outputs = {sum(unknown.values())}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_minutes = {seconds / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
