#!/usr/bin/env python3
"""model bench: characterise the corner's blocks on transistors and print the link model's figures."""

import math
import resource
import sys
from pathlib import Path

import characterise
from characterise import CharacteriseError, link

FIGURES = ("eye_width_1e12_ui", "short_eye_width_1e12_ui", "rj_ps_rms", "noise_mv_rms", "model_eye_height_mv",
           "long_boost_code", "short_boost_code")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    env = characterise.environment()
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    params, codes, _ = characterise.characterise(env, folder=folder)
    figures = link.model_figures(params)
    link.plot_model_bathtubs(folder / "bathtub.png", params, figures)

    missing = [name for name in FIGURES
               if not isinstance(figures.get(name), (int, float)) or not math.isfinite(figures[name])]
    if missing:
        raise CharacteriseError(f"the model gave no {', '.join(missing)}")

    printed = {name: figures[name] for name in FIGURES}
    printed.update(codes)
    printed["seeds"] = sum(1 for seed in params["phase_offsets"] if seed != characterise.mismatch.NOMINAL)
    printed["long_worst_seed"] = figures["long_worst_seed"]
    printed["short_worst_seed"] = figures["short_worst_seed"]
    printed["cpu_s"] = cpu_seconds()
    for name, value in printed.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")
        elif isinstance(value, int):
            print(f"{name} = {value}")
    # seed names are no figures, so they go out as a plain line
    print(f"worst seeds: {printed['long_worst_seed']} (long), {printed['short_worst_seed']} (short)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, link.ParameterError, characterise.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
