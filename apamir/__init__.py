"""Apamir: micropower current-sense amplifier, gain 20 V/V, on IHP SG13G2.

The Python here measures what an ngspice deck cannot measure by itself, the
loop's phase margin and the settling error after enable (Apamir
specification, section 7): `apamir.measure` holds the pure functions,
`apamir.post` the command line that the sign-off benches run after ngspice.
"""

__version__ = "0.1.0"
