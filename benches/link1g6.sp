Receiver link, PRBS7 at 1.6 Gb/s and 20 uA p-p after calibration

.include benches/link.spice
.include build/stim/link1g6.inc
.end
