Receiver link, PRBS7 at 1.25 Gb/s and 1 mA p-p after calibration

.include benches/link.spice
.include build/stim/link1m.inc
.end
