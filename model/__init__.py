"""HOGARD loop model: the sampled loop, its parameters, gain and calibration rule."""
