#!/usr/bin/env python3
"""Command bench model: block simulations at the corner, the real-number model's figures,
the trim procedure with the real logic on the model, and the transistor kick run."""

import math
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import logic_bench  # noqa: E402
import model_figures  # noqa: E402
import model_loop  # noqa: E402
import model_params  # noqa: E402
import osc_seed  # noqa: E402
import trim_run  # noqa: E402

CRYSTALS = (-40.0, 0.0, 40.0)   # ppm, crystal offsets of the trim_residual row
UNTRIMMED_CODE = 128


def untrimmed_ppm(params, offset):
    """Frequency error at mid code against f_rated for a crystal offset (ppm) before trim."""
    f_series = 1 / (2 * math.pi * math.sqrt(params["lm"] * params["cm"]))
    frequency = f_series * (1 + offset * 1e-6) * (1 + params["cm"] / (2 * params["ctot"][UNTRIMMED_CODE]))
    return (frequency / params["f_rated"] - 1) * 1e6


def growth_error_pct(model_rate, transistor_rate):
    """Model against transistors, as a share of the transistor growth rate."""
    if not transistor_rate > 0:
        raise ValueError(f"transistor growth rate {transistor_rate} is not a growth")
    return 100 * abs(model_rate - transistor_rate) / transistor_rate


def worst_residual(results):
    """Largest residual magnitude of the searches; a search that ends out of range has no residual."""
    stopped = [result for result in results if result["out_of_range"]]
    if stopped:
        raise ValueError(f"crystal {stopped[0]['offset_ppm']:+.1f} ppm ends out of range at code {stopped[0]['code']}")
    return max(abs(result["residual_ppm"]) for result in results)


def main():
    try:
        folder, header, netlist = osc_seed.signoff_environment()
    except osc_seed.SeedError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    try:
        # BLOCK SIMULATIONS AND KICK RUN
        params_path = model_params.make_params(folder, header, netlist)
        transistor = model_params.transistor_growth(folder, header, netlist)
        params = model_loop.read_params(params_path)

        # MODEL FIGURES
        figures = model_figures.figures(params_path, folder / "figures")

        # TRIM WITH THE REAL LOGIC
        results = trim_run.residuals(params_path, folder / "trim", CRYSTALS)
        residual = worst_residual(results)
        error = growth_error_pct(figures["growth_per_s"], transistor["growth_per_s"])
    except (model_params.ParamsError, model_figures.FigureError, model_loop.ParamsError, logic_bench.BenchError,
            subprocess.TimeoutExpired, ValueError, OSError) as failure:
        print(f"model_bench: {failure}", file=sys.stderr)
        return 1

    for result in results:
        print(trim_run.describe(result))
    before = max(abs(untrimmed_ppm(params, offset)) for offset in CRYSTALS)
    print(f"untrimmed_error_ppm = {before:.3f}")
    print(f"crystal_tolerance_ppm = {max(abs(offset) for offset in CRYSTALS):.1f}")
    print(f"residual_ppm = {residual:.4f}")
    print(f"test_ms = {max(result['test_ms'] for result in results):.1f}")
    print(f"transistor_growth_per_s = {transistor['growth_per_s']:.1f}")
    print(f"transistor_kick_xin_start_v = {transistor['xin_start_v']:.5f}")
    print(f"transistor_kick_xin_end_v = {transistor['xin_end_v']:.5f}")
    print(f"growth_error_pct = {error:.3f}")
    for name in ("startup_ms", "overshoot_pct", "settle_ms", "startup_peak_xin_v", "startup_peak_drive_uw",
                 "drive_uw_code0", "drive_uw_code128", "drive_uw_code255", "xin_v_code128", "icore_ua_code128",
                 "freq_ppm_code128", "loop_pm_deg", "loop_crossover_hz", "step_peak_pct", "step_peak_us",
                 "codestep0_recovery_us", "codestep64_recovery_us"):
        print(f"{name} = {figures[name]:.6g}")
    if not figures["step_turn"]:
        print("model_bench: the step approaches its final level without a turn")
    return 0


if __name__ == "__main__":
    sys.exit(main())
