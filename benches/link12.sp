Receiver link, PRBS7 at 1.25 Gb/s and 12 uA p-p after calibration

.include benches/link.spice
.include build/stim/link12.inc
.end
