"""nadro: an IR-to-delay database for the sky130 hd and hdll standard-cell libraries.

Liberty per supply step, per-instance SDF picked by each instance's local supply, and
correlation of the result with ngspice.  See the specification, section 1.
"""

__version__ = "0.1.0"
