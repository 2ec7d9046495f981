import os

# sign-off runs many of these at once and nothing here needs a threaded blas
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from .benches import (
    measure_core,
    measure_osc,
    measure_pd,
    measure_push,
    measure_restart,
    measure_wake,
)
from .tune import choose_band, locking_gain, measure_tune
from .measures import (
    cmos_frequency,
    crossings,
    cycle_means,
    edges,
    envelope,
    envelope_mean,
    first_reach,
    frequency,
    frequency_pushing,
    level_settle_time,
    peak_magnitude,
    settle_time,
    settled_amplitude,
    settled_frequency,
    settled_level,
    share_above,
    tank_frequency,
    time_average,
    window_minimum,
)
from .waveform import MeasureError, Record, read_wrdata
from .weak import measure_weak
