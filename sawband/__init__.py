"""Sizing tool for differential Q-enhanced gyrator resonators on SKY130."""

import os

__version__ = "0.1.0"

# Hold numpy's linear algebra to one thread before numpy loads: the table lookups are small, and a thread pool a
# process spins every core (a bias solve took 4.5 times as long on eight cores), so the ngspice workers starve.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
