"""S-parameters, stability, bandwidth, ripple and noise figures from ngspice output."""

from .figures import (
    PASSBAND,
    STABILITY_BAND,
    bandwidth_3db,
    gain_low_edge,
    largest,
    least_k,
    least_mu,
    match_low_edge,
    mu_factors,
    ripple,
    stability,
    value_at,
)
from .gain_control import nodeset_lines, rises, s21_from_noise_db, vcas_for_step
from .linearity import available_dbm, power_dbm, taylor_terms, tone_amplitudes, two_tone_intercept
from .model_fit import (
    cell_parameters,
    cell_y,
    gate_bias_parameters,
    gate_bias_y,
    noise_gamma,
    shunt_parameters,
    y_matrix,
)
from .noise import noise_figure_db, noise_shares, read_noise_contributions, read_noise_raw
from .raw import read_raw, read_raw_table
from .search import crossing, sar_code
from .sparams import read_forward, read_s_network, s_network
from .wrdata import read_table, read_wrdata

__all__ = [
    "PASSBAND",
    "STABILITY_BAND",
    "available_dbm",
    "bandwidth_3db",
    "cell_parameters",
    "cell_y",
    "crossing",
    "gain_low_edge",
    "gate_bias_parameters",
    "gate_bias_y",
    "largest",
    "least_k",
    "least_mu",
    "match_low_edge",
    "mu_factors",
    "nodeset_lines",
    "noise_figure_db",
    "noise_gamma",
    "noise_shares",
    "power_dbm",
    "read_forward",
    "read_noise_contributions",
    "read_noise_raw",
    "read_raw",
    "read_raw_table",
    "read_s_network",
    "read_table",
    "read_wrdata",
    "ripple",
    "rises",
    "s21_from_noise_db",
    "s_network",
    "sar_code",
    "shunt_parameters",
    "stability",
    "taylor_terms",
    "tone_amplitudes",
    "two_tone_intercept",
    "value_at",
    "vcas_for_step",
    "y_matrix",
]
