* Drive and load of core and cmfb in their block benches. The deck supplies "Vdd vdd 0 ...", the input sources on
* sigp and sign, and the core (supply vddcore) and cmfb (supply vddcmfb) instances; parameter vsplit.

* SUPPLY SENSES AND BIAS
Vddcore vdd vddcore 0
Vddcmfb vdd vddcmfb 0
Bptat vdd iptat I = 10u*(temper+273.15)/300.15
Rptat vdd iptat 10Meg
Vref vref0 0 0.9
Rref vref0 vref 100
xbias iptat vref nb_core nb_cmfb nb_out pb_out nb_exp pb_exp nb_dac vcmref vdd 0 bias

* STEERING STAND-IN
* bench sources in place of expgen: vc and vr about the level vref + 4/9 (vdd - vref), where expgen's buffer holds
* their midpoint, each through 10 kOhm (a half of the steering resistor); parameter vsplit = vc - vr in V
.param vsplit=0
Bvc vc0 0 V = v(vref) + 4/9*(v(vdd) - v(vref)) + vsplit/2
Bvr vr0 0 V = v(vref) + 4/9*(v(vdd) - v(vref)) - vsplit/2
Rvc vc0 vc 10k
Rvr vr0 vr 10k

* SOURCE IMPEDANCE
Rsigp sigp inp 1k
Rsign sign inn 1k

* OUTSTAGE AND LOAD
xout coutp coutn outp outn vref nb_out pb_out vdd 0 outstage
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
