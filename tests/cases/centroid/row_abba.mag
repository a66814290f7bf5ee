magic
tech sky130A
magscale 1 2
timestamp 0
use unit  xdum1
timestamp 0
transform 1 0 0 0 1 0
box -100 -730 100 730
use unit  xa1
timestamp 0
transform 1 0 400 0 1 0
box -100 -730 100 730
use unit  xb1
timestamp 0
transform 1 0 800 0 1 0
box -100 -730 100 730
use unit  xb2
timestamp 0
transform 1 0 1200 0 1 0
box -100 -730 100 730
use unit  xa2
timestamp 0
transform 1 0 1600 0 1 0
box -100 -730 100 730
use unit  xdum2
timestamp 0
transform 1 0 2000 0 1 0
box -100 -730 100 730
<< end >>
