"""The bottom layer: one runner per outside tool (ngspice, OpenSTA, Yosys).  Each finds its tool on
PATH, runs it in a folder of the caller's, keeps its output beside the script, and turns a
failure, an error line or (where the caller forbids them) a warning into a NadroError naming the
script.  Nothing here knows Liberty, cells or designs; everything above runs tools through it."""
