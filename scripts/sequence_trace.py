import json
import os
import sys
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wadringclock import logicbench  # noqa: E402
from wadringclock.model.params import CornerParameters  # noqa: E402

STATES = ("IDLE", "STARTUP", "BAND", "TAP", "READ_A", "READ_B", "GAIN", "CLOSE", "SETTLE", "LOCKED")
TAIL_CYCLES = 50

runners = {}


async def sample(bench, samples):
    dut = bench.dut
    while True:
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        samples.append({"time_s": get_sim_time("ps") * 1e-12, "state": int(dut.state.value),
                        "f_ring_hz": bench.plant.frequency(), "vtune_v": bench.plant.vtune(),
                        "locked": int(dut.locked.value)})


@cocotb.test()
async def sequence_trace(dut):
    request = json.loads(Path(os.environ["LOGICBENCH_REQUEST"]).read_text())
    bench = logicbench.Bench(dut)
    parameters = replace(CornerParameters.load(request["parameters"]),
                         first_carry_periods=request["first_carry_periods"])
    await bench.start(parameters)
    samples = []
    sampler = cocotb.start_soon(sample(bench, samples))
    control = logicbench.FALLBACK if request["mode"] == "fallback" else 0
    start = await logicbench.enable(bench, request["n"], control)
    await bench.until(lambda: bench.status["locked"], logicbench.MAX_CYCLES)
    await bench.cycles(TAIL_CYCLES)
    sampler.cancel()
    bench.task.cancel()
    trace = {"n": request["n"], "mode": request["mode"], "start_s": start,
             "lock_us": logicbench.lock_time(bench, start), "error": bench.error, "samples": samples}
    Path(os.environ["LOGICBENCH_RESULT"]).write_text(json.dumps(trace) + "\n")


def trace_sequence(parameters_path, n, mode, workdir, first_carry_periods):
    """Enable to lock of pll_ctrl around the plant whose divider gives its first carry first_carry_periods ring
    periods after each release, with the sequencer's state, ring frequency and vtune at every reference edge."""
    workdir = Path(workdir).resolve()
    build_dir = workdir.parent / "logic_build"
    if build_dir not in runners:
        runners[build_dir] = logicbench.build(build_dir)
    workdir.mkdir(parents=True, exist_ok=True)
    request_path = workdir / "request.json"
    result_path = workdir / "trace.json"
    request_path.write_text(json.dumps({"parameters": str(Path(parameters_path).resolve()), "n": n, "mode": mode,
                                        "first_carry_periods": float(first_carry_periods)}))
    result_path.unlink(missing_ok=True)

    # The runner hands this process's sys.path to the simulator as PYTHONPATH.
    scripts = str(Path(__file__).resolve().parent)
    if scripts not in sys.path:
        sys.path.insert(0, scripts)
    runners[build_dir].test(test_module="sequence_trace", hdl_toplevel="pll_ctrl", build_dir=build_dir,
                            test_dir=workdir, results_xml=str(workdir / "results.xml"), log_file=workdir / "sim.log",
                            extra_env={"LOGICBENCH_REQUEST": str(request_path),
                                       "LOGICBENCH_RESULT": str(result_path)})
    if not result_path.exists():
        raise RuntimeError(f"the simulation wrote no trace; see {workdir / 'sim.log'}")
    return result_path
