Receiver link, PRBS7 at 1.25 Gb/s and 20 uA p-p after calibration

.include benches/link.spice
.include build/stim/link20.inc
.end
