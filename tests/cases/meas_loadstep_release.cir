* meas_loadstep_release: first-order regulator model with a dip after release
* ---------------------------------------------------------------------------
* meas_loadstep_release.cir   regulator model with a post-release dip
* ---------------------------------------------------------------------------

* 1.2 V behind 5 ohm with 10 nF at the output (tau 50 ns), so VOUT settles
* on every flat part of the load within 1 us. The 20 mA step moves VOUT by
* 100 mV, down after the rising edge at 20 us and back up after the falling
* edge at 60 us. From 62 us to 64 us a 30 mA sink stands for the divider
* discharging VOUT while the pass device is held off, so VOUT falls to
* 1.05 V, 50 mV below the level of 1.1 V before the falling edge.
Vref    ref    0      DC 1.2
Rout    ref    vout   5
Cout    vout   0      10n
Iload   vout   0      PWL(0 0 20u 0 21u 20m 60u 20m 61u 0)
Idis    vout   0      PWL(0 0 62u 0 62.1u 30m 64u 30m 64.1u 0)

.control
set num_threads=1
tran 5n 100u 0 5n
write loadstep.raw v(vout)
.endc

.end
