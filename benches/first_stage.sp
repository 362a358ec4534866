* first_stage bench: pair, load mirror and tail at both common-mode ends
* ===========================================================================
* The input pair pair_p sits on the load mirror mirror_n and takes its tail
* from mirror_p with 10 uA into the bias diode, as in the op-amp's first
* stage. Both inputs go to 0.2 V and then to VDD - 1.4 V, the ends of the
* input common-mode range, and the pair's and the tail's source-drain
* voltages and the tail current are printed at each. The mirror's M7 output
* D2 is held at VDD / 2, where the op-amp's output sits.

* supply and bias
VDD  vdd 0 {vdd}
IREF bias 0 10u
VCM  cm 0 0.2

* first stage
XTAIL bias tail d2 vdd mirror_p
VD2   d2 0 {vdd / 2}
VTAIL tail s 0
XPAIR da db cm cm s vdd pair_p
XLOAD da db 0 mirror_n

.control
* one thread a run, as signoff runs the decks side by side
set num_threads=1

op
let pair_vsd_low_v = v(s) - v(da)
let tail_vsd_low_v = v(vdd) - v(s)
let tail_low_ua = i(vtail) * 1e6
print pair_vsd_low_v tail_vsd_low_v tail_low_ua
let high = @vdd[dc] - 1.4
alter vcm dc = high
op
let pair_vsd_high_v = v(s) - v(da)
let tail_vsd_high_v = v(vdd) - v(s)
let tail_high_ua = i(vtail) * 1e6
print pair_vsd_high_v tail_vsd_high_v tail_high_ua
.endc

.end
