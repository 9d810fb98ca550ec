"""OpenSTA runs (Tcl templates in tcl/), write_path_spice decks for ngspice, and nadro correlate
(sections 8 and 9)."""
