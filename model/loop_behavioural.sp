Sub-sampling loop, behavioural

* loop parameters
.param n = 18
.param fref = 50e6
.param f0 = 900e6
.param kvco = 250e6
.param kvco2 = 0
.param kvco3 = 0
.param kvco4 = 0
.param v0 = 0.9
.param vdd = 1.8
.param slope = 10e9
.param gmscale = 1
.param k = 2
.param r = 20e3
.param c1 = 30e-12
.param c2 = 0.83e-12
.param chold = 100e-15
.param alpha = 0
.param qoffset = 0
.param ron = 100
.param track = 0.4e-9
.param lead = 30e-12
.param tstop = 2.5e-6
.param tmax = 10e-12
.param voffset = 0

* derived values
.param tref = {1/fref}
.param fout = {n*fref}
.param vlock = {v0 + (fout - f0)/kvco}
.param gm = {1.6e-6*gmscale*n/16}
.param isat = {2e-6*gmscale*n/16}
.param twidth = {k/fout}
.param tfirst = 5e-9
.param tgap = 0.1e-9
.param tedge = 10e-12
.param lag = {ron*chold}
.param phase0 = {0.5 + fout*(lead + lag - tfirst)}

* supply and mid level
vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}

* reference, sampling and gate clocks
* The sampling instant is the falling edge of samp, placed on the rising edge of ref.
vref ref 0 pulse(0 {vdd} {tfirst - tedge/2} {tedge} {tedge} {tref/2 - tedge} {tref})
vsamp samp 0 pulse(0 {vdd} {tfirst - track - tedge/2} {tedge} {tedge} {track - tedge} {tref})
vgate gate 0 pulse(0 {vdd} {tfirst + tgap - tedge/2} {tedge} {tedge} {twidth - tedge} {tref})

* main and dummy samplers
* Each hold keeps alpha of the level that its previous node stored before the aperture, as the
* transistor hold keeps part of its last sample.
bmain 0 hold i = {1/ron} * v(samp) / {vdd} * (v(out) + {alpha}*(v(previous) - v(out)) - v(hold))
chmain hold 0 {chold}
bprevious 0 previous i = {1/ron} * (1 - v(samp) / {vdd}) * (v(hold) - v(previous))
chprevious previous 0 {chold}
bdummy mid hdummy i = {1/ron} * v(samp) / {vdd} * (v(mid) - v(hdummy))
chdummy hdummy 0 {chold}

* gated transconductor, sourcing into vctrl when the held sample is above mid
* The gate is a fixed pulse of k periods at the locked frequency rather than counted ring edges.
* The offset charge of each cycle is spread evenly over the gate.
bgm 0 vctrl i = ({isat} * tanh({gm/isat} * (v(hold) - v(hdummy))) + {qoffset/twidth}) * v(gate) / {vdd}

* loop filter
nlpf vctrl vz 0 lpf_model
.model lpf_model filter r={r} c1={c1} c2={c2}

* ring oscillator
nring vctrl ph out 0 ring_model
.model ring_model ring f0={f0} kvco={kvco} kvco2={kvco2} kvco3={kvco3} kvco4={kvco4} v0={v0} vdd={vdd} slope={slope}

* preset to equilibrium with the ring leading by lead, vctrl voffset off it
* The sampler tracks ron*chold behind the ring, so the lock point sits that far ahead of the
* reference edge and the preset phase includes it.
.ic v(vctrl)={vlock + voffset} v(vz)={vlock + voffset} v(ph)={phase0} v(hold)={vdd/2} v(previous)={vdd/2} v(hdummy)={vdd/2}

.options method=trap
.tran {tmax} {tstop} 0 {tmax}

.control
pre_osdi build/osdi/ring.osdi
pre_osdi build/osdi/filter.osdi
set num_threads=1
if $?rundir
  echo writing to $rundir
else
  set rundir = build/behavioural
  shell mkdir -p build/behavioural
end
run
wrdata $rundir/loop_behavioural.dat v(out) v(ref) v(vctrl)
.endc

.end
