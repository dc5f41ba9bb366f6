Receiver link, PRBS7 at 1.25 Gb/s and 200 uA p-p after calibration

.include benches/link.spice
.include build/stim/link200.inc
.end
