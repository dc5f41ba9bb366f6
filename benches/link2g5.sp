Receiver link, PRBS7 at 2.5 Gb/s and 20 uA p-p after calibration

.include benches/link.spice
.include build/stim/link2g5.inc
.end
