* Supply ramp, reset and calibration clock of the threshold benches

* both supplies ramp in 1 us
vvdda vdda_pin 0 pwl(0 0 1u {vdd})
rvdda vdda_pin vdda 0.5
vvddd vddd_pin 0 pwl(0 0 1u {vddd})
rvddd vddd_pin vddd 0.5

* Release reset the minimum reset time (1 us) after both supplies are valid
vrst rst_src 0 pwl(0 0 2u 0 2.0001u {vddd})
rrst rst_src rst_n 1k

* Run the clock for the first 50 ns (5 cycles), then only from 50 ns before reset is
* released until calibration is done (75 cycles), stopping in the low phase. Reset holds
* every register, so the edges in between would change nothing and cost most of the run
* time. Two pulse sources with a pulse count, in series, give the two bursts; a source
* that ran all the time would still set a time point at every corner of its pulses.
* The deck closes the chain from clock_cal to the clock pin.
vclk_reset clock_reset 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n 5)
vclk_cal clock_cal clock_reset pulse(0 {vddd} 1955n 100p 100p 4.9n 10n 75)
