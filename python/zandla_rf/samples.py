"""Checks on sampled curves before a fit."""

import numpy as np


def paired(scale, values, scale_name, values_name, dtype=float):
    """The scale and its values as one-dimensional finite arrays of the same length, at least two."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=dtype)
    if scale.ndim != 1 or values.shape != scale.shape or scale.size < 2:
        raise ValueError(f"{scale_name} {scale.shape} and {values_name} {values.shape} do not pair up")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise ValueError(f"a {scale_name} or {values_name} value is not finite")
    return scale, values
