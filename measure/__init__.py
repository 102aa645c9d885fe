from .spectrum import band_ratio_db, burst_spectrum, f3db_hz, fundamental_ratio_db, gain_db, hd2_dbc
from .supply import VALID_VDD, power_down, power_up, release_edges, released, rising_edges, violations
from .records import (bench_runs, excess_over_offset, hold_at_sigmas, netlist_views, read_figures, run_load,
                      sample_statistics)
from .sequence import (PHASES, crossing_times, release_kick, sleep_entry_edges, sleep_entry_figures,
                       wake_phases)
from .waveform import (gaussian_burst, max_excursion, resample, settling_time,
                       signed_excursion, sine_amplitude)
from .wrdata import read_wrdata

__all__ = [
    "read_wrdata",
    "resample",
    "hd2_dbc",
    "fundamental_ratio_db",
    "gain_db",
    "sine_amplitude",
    "f3db_hz",
    "settling_time",
    "max_excursion",
    "signed_excursion",
    "crossing_times",
    "wake_phases",
    "sleep_entry_edges",
    "sleep_entry_figures",
    "release_kick",
    "PHASES",
    "read_figures",
    "bench_runs",
    "netlist_views",
    "run_load",
    "sample_statistics",
    "hold_at_sigmas",
    "excess_over_offset",
    "gaussian_burst",
    "VALID_VDD",
    "released",
    "release_edges",
    "power_up",
    "power_down",
    "rising_edges",
    "violations",
]
