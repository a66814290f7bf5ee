magic
tech sky130A
use unit  xa1
timestamp 0
transform 1 0 zero 0 1 0
box -100 -730 100 730
use unit xa2
