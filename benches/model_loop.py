import os
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from model import loop  # noqa: E402
from model.loop_model import LoopSetup, ModelError, build_osdi, run  # noqa: E402

SETTLE_BOUND = 10e-12


def linear_params(setup, cscale):
    # C1 in the deck is scaled by the corner's cscale, so the equations take the same value.
    return loop.LoopParams(icp1=setup.icp1, icp2=setup.icp2, kv=setup.kv,
                           kp=setup.kp_ratio * setup.kv, c1=setup.c1 * cscale, gm_b=setup.gm_b,
                           n=setup.n, fref=setup.fref, f_bias=setup.f_bias)


def corner(folder):
    """Run folder, header, vdd and cscale; tt values only when run outside sign-off."""
    if "SIGNOFF_DIR" not in os.environ:
        return Path(folder or ROOT / "build" / "model" / "loop_run"), None, 0.7, 1.0
    if folder:
        raise ValueError("folder= is for runs outside sign-off")
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CSCALE")
               if not os.environ.get(name)]
    if missing:
        raise ValueError(f"sign-off run without {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_CSCALE"]))


def overrides(arguments, setup):
    """name=value pairs on the command line, for sweeps outside the sign-off bench."""
    changes = {}
    for argument in arguments:
        name, _, text = argument.partition("=")
        if not hasattr(setup, name) or not text:
            raise ValueError(f"unknown or empty setting {argument!r}")
        kind = type(getattr(setup, name)) if getattr(setup, name) is not None else float
        changes[name] = kind(float(text)) if kind is int else kind(text)
    return changes


def main():
    settings = [item for item in sys.argv[1:] if not item.startswith("folder=")]
    folders = [item[len("folder="):] for item in sys.argv[1:] if item.startswith("folder=")]
    folder, header, vdd, cscale = corner(folders[-1] if folders else None)
    setup = LoopSetup(vdd=vdd, cycles=200)
    setup = replace(setup, **overrides(settings, setup))

    # CLOSED LOOP
    osdi = build_osdi(folder / "osc.osdi")
    out = run(setup, folder, header=header, osdi=osdi)
    ref = out["ref"][:setup.cycles]
    errors = measure.phase_errors(ref, out["fb"])

    table = ["cycle  time_ns  error_ps"]
    for cycle, (time, error) in enumerate(zip(ref, errors)):
        table.append(f"{cycle:5d} {time * 1e9:8.3f} {error * 1e12:9.2f}")
    print("\n".join(table))
    (folder / "phase_error.txt").write_text("\n".join(table) + "\n")

    # SETTLING
    after = slice(setup.step_cycle, None)
    step_time = ref[setup.step_cycle]
    settled = measure.settling_time(ref[after], errors[after], SETTLE_BOUND)
    before = errors[:setup.step_cycle]

    # LINEAR LOOP, SAME NUMBERS
    params = linear_params(setup, cscale)
    predicted = loop.step_response(params, setup.step, setup.cycles - setup.step_cycle)
    offset = float(before.mean())

    print(f"final_error_ps = {measure.final_error(errors) * 1e12:.3f}")
    print(f"settle_ns = {(settled - step_time) * 1e9:.2f}")
    print(f"prestep_error_ps = {max(abs(before)) * 1e12:.3f}")
    print(f"peak_error_ps = {max(abs(errors[after])) * 1e12:.3f}")
    # The linear response starts in lock, so it is compared only when the run does.
    if setup.preset_offset == 0:
        agreement = loop.step_agreement_pct(errors[after] - offset, predicted, setup.step)
        print(f"linear_agreement_pct = {agreement:.2f}")
    for name, value in loop.summary(params).items():
        print(f"{name} = {value:.3f}")
    print(f"vctrl_final_v = {out['vctrl_final']:.4f}")
    print(f"cpu_s = {out['cpu_s']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, measure.MeasureError, ValueError) as err:
        print(f"model_loop failed: {err}", file=sys.stderr)
        sys.exit(1)
