"""The cell's Verilog model evaluated by Icarus (iverilog -g2012) on a sequence of input vectors:
a small generated testbench applies each vector, waits, and prints the outputs."""
import shutil
from pathlib import Path

from ..verify.common import ToolError, require, tool_run


class ModelError(RuntimeError):
    """The Verilog model does not compile or does not print what the testbench asks."""


def testbench(cell, inputs, outputs, seq, hold_ns=10):
    decl = [f"  reg {p};" for p in inputs] + [f"  wire {p};" for p in outputs]
    conns = ", ".join(f".{p}({p})" for p in inputs + outputs)
    fmt = " ".join("%b" for _ in outputs)
    args = "".join(f", {p}" for p in outputs)
    body = []
    for k, vec in enumerate(seq):
        body.append("    " + " ".join(f"{p} = 1'b{v};" for p, v in zip(inputs, vec)))
        body.append(f"    #{hold_ns};")
        body.append(f'    $display("S {k} {fmt}"{args});' if outputs else f'    $display("S {k}");')
    return "\n".join([
        "`timescale 1ns/1ps",
        "module lurdet_simgate_tb;",
        *decl,
        f"  {cell} dut ({conns});",
        "  initial begin",
        *body,
        "    $finish;",
        "  end",
        "endmodule",
        "",
    ])


def evaluate(cell, model_v, inputs, outputs, seq, run_dir):
    """Outputs of the model after each vector of `seq`: list of {output: '0'|'1'|'x'|'z'}."""
    require("iverilog")
    require("vvp")
    model_v = Path(model_v)
    if not model_v.exists():
        raise ModelError(f"Verilog model {model_v} does not exist")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    tb = run_dir / "tb.v"
    tb.write_text(testbench(cell, inputs, outputs, seq))
    comp = tool_run(["iverilog", "-g2012", "-s", "lurdet_simgate_tb", "-o", "tb.vvp",
                     tb.name, str(model_v.resolve())],
                    cwd=run_dir, capture_output=True, text=True)
    (run_dir / "iverilog.out").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise ModelError(f"iverilog failed on {model_v.name}: {comp.stderr.strip()[:400]}")
    run = tool_run(["vvp", "-n", "tb.vvp"], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "vvp.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"vvp failed on the testbench of {cell}: {run.stderr.strip()[:400]}")
    rows = {}
    for line in run.stdout.splitlines():
        tok = line.split()
        if tok[:1] == ["S"]:
            k = int(tok[1])
            vals = [v.lower() for v in tok[2:]]
            if len(vals) != len(outputs):
                raise ModelError(f"testbench line '{line}' does not hold {len(outputs)} outputs")
            rows[k] = dict(zip(outputs, vals))
    if sorted(rows) != list(range(len(seq))):
        raise ModelError(f"model of {cell} printed {len(rows)} of {len(seq)} vectors")
    return [rows[k] for k in range(len(seq))]


__all__ = ["ModelError", "ToolError", "evaluate", "testbench"]
