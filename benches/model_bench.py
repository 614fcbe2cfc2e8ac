#!/usr/bin/env python3
"""model bench: characterise the corner's blocks on transistors and print the link model's figures."""

import math
import sys
from pathlib import Path

import characterise
import measure
from characterise import CharacteriseError, link
from spice_ac import SpiceError

FIGURES = ("eye_width_1e12_ui", "short_eye_width_1e12_ui", "rj_ps_rms", "noise_mv_rms", "model_eye_height_mv",
           "long_boost_code", "short_boost_code")


def main():
    measure.give_way(measure.MODEL_NICE)
    env = characterise.environment()
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    params, codes, _ = characterise.characterise(env, folder=folder)
    figures = link.model_figures(params, workers=characterise.WORKERS)
    missing = [name for name in FIGURES if isinstance(figures.get(name), bool)
               or not isinstance(figures.get(name), (int, float)) or not math.isfinite(figures[name])]
    if missing:
        raise CharacteriseError(f"the model gave no {', '.join(missing)}")
    link.plot_model_bathtubs(folder / "bathtub.png", params, figures)

    printed = {name: figures[name] for name in FIGURES}
    printed.update(codes)
    printed["seeds"] = sum(1 for seed in params["phase_offsets"] if seed != characterise.mismatch.NOMINAL)
    printed["cpu_s"] = measure.cpu_seconds()
    for name, value in printed.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    # seed names are no figures, so they go out as a plain line
    print(f"worst seeds: {figures['long_worst_seed']} (long), {figures['short_worst_seed']} (short)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, link.ParameterError, characterise.MeasureError, SpiceError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
