* meas_noise: per-device noise of a resistor divider
* ---------------------------------------------------------------------------
* meas_noise.cir   noise summary files for the sign check
* ---------------------------------------------------------------------------

V1      in     0      DC 1 AC 1
R1      in     out    1k
R2      out    0      3k
C1      out    0      1n

.control
set num_threads=1
set sqrnoise
noise v(out) V1 dec 10 10 100k 1
write noise_sources.raw noise1.all
unset sqrnoise
noise v(out) V1 dec 10 10 100k 1
write noise_roots.raw noise3.all
.endc

.end
