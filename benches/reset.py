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
HELD_CYCLES = 8
RELEASED_CYCLES = 32
SAMPLES = 1 + HELD_CYCLES + RELEASED_CYCLES

BENCH = """\
`timescale 1ns/1ps
module reset_tb;
    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] addr = 2'd0;
    logic [7:0] wdata = 8'd0;
    logic       write = 1'b0;
    logic       div_clk = 1'b0;
    logic       wide = 1'b0;
    logic       late = 1'b0;
    logic       slope = 1'b0;
    logic [7:0] rdata;
    logic [4:0] bank;
    logic [3:0] code;
    logic [2:0] state;
    logic       div_rst_n, preset, pfd_en, inj_en, trk, trk_en, lock, loss, cal_fail;
    int         sample = 0;

    wanstep_logic dut (.*);

    always #5 clk = !clk;

    task automatic show();
{prints}
        for (int a = 0; a < 4; a++) begin
            addr = a[1:0];
            #0.1 $display("%0d rdata%0d %b", sample, a, rdata);
        end
        addr = 2'd0;
        sample++;
    endtask

    // rst_n starts unknown, so its fall is the reset edge
    initial begin
        #1 rst_n = 1'b0;
        #1 show();
        repeat ({held}) begin
            @(posedge clk);
            #1 show();
        end
        @(negedge clk);
        rst_n = 1'b1;
        repeat ({released}) begin
            @(posedge clk);
            #1 show();
        end
        $display("done");
        $finish;
    end
endmodule
"""


def testbench():
    prints = "\n".join(f'        $display("%0d {name} %b", sample, {name});' for name in OUTPUTS)
    return (BENCH.replace("{prints}", prints).replace("{held}", str(HELD_CYCLES))
            .replace("{released}", str(RELEASED_CYCLES)))


def unknown_bits(log, samples=SAMPLES):
    """Unknown bits of every output over all samples, and the first sample of each unknown output.

    A missing, repeated or malformed value, or a missing sample, raises ValueError.
    """
    expected = dict(OUTPUTS)
    expected.update({f"rdata{address}": 8 for address in ADDRESSES})
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\d+) (\w+) ([01xzXZ]+)", line.strip())
        if match and match.group(2) in expected:
            key = (int(match.group(1)), match.group(2))
            if key in values:
                raise ValueError(f"{key[1]} printed twice in sample {key[0]}")
            values[key] = match.group(3)
    if "done" not in log.split():
        raise ValueError("the simulation did not finish")
    unknown = dict.fromkeys(expected, 0)
    first = {}
    for sample in range(samples):
        for name, width in expected.items():
            value = values.get((sample, name))
            if value is None:
                raise ValueError(f"no value for {name} in sample {sample}")
            if len(value) != width:
                raise ValueError(f"{name} has {len(value)} bits in sample {sample}, expected {width}")
            count = sum(bit in "xzXZ" for bit in value)
            unknown[name] += count
            if count and name not in first:
                first[name] = sample
    extra = sorted({sample for sample, _ in values} - set(range(samples)))
    if extra:
        raise ValueError(f"sample {extra[0]} beyond the {samples} expected")
    return unknown, first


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
        unknown, first = unknown_bits(log)
    except ValueError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    for name, count in unknown.items():
        if count:
            after = first[name] - HELD_CYCLES
            when = "with reset held" if after <= 0 else f"{after} cycles after release"
            print(f"unknown output: {name}, {count} bits over all samples, first {when}")
    print(f"samples: {1 + HELD_CYCLES} with reset held, {RELEASED_CYCLES} after release")
    print(f"unknown_outputs = {len(first)}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_minutes = {seconds / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
