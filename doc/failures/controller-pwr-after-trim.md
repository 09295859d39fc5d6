# A pwr change after the trim moved f0 out of the budget

## Failure

pwr went straight from the IP's pins to the PO's pairs. The pairs chosen by pwr move f0 at a
fixed code by 12.2 MHz from pwr 7 to pwr 3 at typical and by 5.8 MHz from 7 to 5 at slow_cold
(design review P1), two to four times the 3 MHz trim budget. A user who changed pwr after ready
kept the old code and transmitted with f0 far from f1.

## Fix

The controller takes pwr into pwr_held on the first ref_div edge after reset release, the edge
that turns the PO on for calibration, and pwr_held drives bigilt_analog's pwr pins. The value
holds until reset, so a new pwr needs a new enable, which recalibrates at that pwr.

## Runs

On a scratch copy of the controller that followed pwr on every edge (not kept), the logic bench's
pwr_moved case saw pwr_held follow pwr during calibration and failed. The committed controller
passes it, and every case checks that pwr_held changes once, to pwr, and holds after ready or
error while pwr is changed.
