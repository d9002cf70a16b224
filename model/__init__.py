"""Small-signal model of the OFCC front end."""


class ModelError(Exception):
    """A model input, fit or figure that cannot be made, with its reason."""


from .charfile import read_characterisation  # noqa: E402
from .fitting import Parameters, fit  # noqa: E402
from .loop import (bandwidth, input_noise, input_noise_density, loop_gain,  # noqa: E402
                   overshoot_pct, phase_margin, ratio, step, transimpedance)

__all__ = ["ModelError", "Parameters", "read_characterisation", "fit", "transimpedance",
           "bandwidth", "loop_gain", "phase_margin", "step", "overshoot_pct",
           "input_noise_density", "input_noise", "ratio"]
