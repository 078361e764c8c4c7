* PLL linear loop gain with the loop filter's kit devices

.param icp = 14u       $ pll.bench.icp_a
.param kvco = 100meg   $ pll.bench.kvco_hz_v
.param ndiv = 16       $ pll.bench.divider
.param vctl0 = 1.5     $ pll.bench.vctl_v
.param fref = 10meg    $ pll.bench.fref_hz
.param twopi = 6.283185307179586

* loop filter
xfilter cp vctl 0 loopfilter

* charge pump, icp/(2 pi) per radian of phase error
* The reference phase is 0, so the pump is driven by minus the divided phase.
gpump 0 cp 0 pfdin {icp/twopi}

* VCO phase in radians on cphase, and the divider
vlock lock 0 dc {vctl0}
vfref fref 0 dc {fref}
gvco 0 phase vctl lock {twopi*kvco}
cphase phase 0 1
* The shunt gives the phase node its DC path. It is kept at 10 ohm because the DC loop gain is
* 2 pi kvco rphase, and at 1 Mohm (6e14) the operating point needed gmin stepping and left cp 0.35 mV off.
* Its pole lies at 1/(2 pi 10 ohm 1 F) = 16 mHz, so at 1 kHz it turns the VCO's phase by 1.6e-5 rad
* (0.0009 degrees), and at 500 kHz by 3e-8 rad.
rphase phase 0 10
ediv div 0 phase 0 {1/ndiv}

* voltage injection
* The pump's input draws no current, so L = -v(div)/v(pfdin) holds exactly.
vinject pfdin div dc 0 ac 1

* DC servo of the control voltage
* The filter's nodes see only capacitors at DC, so the inductor holds vctl (and cp through R3) at vctl0.
* With 10 to 50 pF of filter capacitance it resonates at 1.6 to 0.7 Hz. At the sweep's 1 kHz it changes
* the impedance at vctl by (f0/f)^2, under 2.6e-6, and by less than 1e-11 near crossover.
lservo vctl lock 1e9

.control
* operating point
op
let vctl_op = v(vctl)
let cp_op = v(cp)
let vctl_ref = v(lock)
let fref_hz = v(fref)
print vctl_op cp_op vctl_ref fref_hz

* loop gain
set wr_singlescale
set wr_vecnames
ac dec 100 1k 100meg
let loop = -v(div)/v(pfdin)
let loop_mag = mag(loop)
let loop_phase_deg = 180/pi*cph(loop)
wrdata pll_loop.data loop_mag loop_phase_deg
.endc
.end
