rufwakevco start-up: enable to the envelope of V(TP)-V(TN) staying within +-10% of its final value
* Rows startup, startup_mismatch, startup_fast: t_settle_ns, printed by benches/measure/envelope.py
* from the waveforms written here, the worse of bank code 0 at VTUNE 1.08 V and code 7 at 0 V,
* and the worst over every measured EN edge. Per code, one long transient:
*   edge 1 at 0 ns: EN and IBIAS step together from power-down (1 mV differential .ic);
*   EN low at 200 ns for 62.5 ns (the controller's least EN-low time), IBIAS left on: edge 2
*   at 262.5 ns starts with IBIAS settled, sunk by the macro while EN was low (second review,
*   cases 1 and 2);
*   EN low at 462.5 ns for 31 ns, one 32 MHz cycle: edge 3 at 493.5 ns checks that the
*   one-shot re-arms (design-review R11); the run ends 300 ns after it, where the envelope's
*   drift is printed (R3).
* Final value: a second transient per code started at the enabled operating point (EN high
* and IBIAS on from t = 0, so the bias is at its DC value and BOOST low), 100 ns.
* Seed (design-review R4): the 1 mV .ic decays to nothing before the loop gain exists, so the
* tank also carries a noise current: two fixed-seed trrandom sequences (in phase and in
* quadrature, a new Gaussian value every TSN = 1 ns) modulate a carrier at the tank's
* resonance, a narrowband current whose one-sided density over the tank's bandwidth is
* gn^2 * TSN. gn is set from a .noise run in this deck at the power-down operating point (the
* passive tank: the least noise the real circuit has): the input-referred noise current of a
* probe across TP-TN at the peak of the output noise, i_n, gives gn = i_n / sqrt(TSN). A
* carrier with slow random amplitudes puts a breakpoint every 1 ns, not every few ps.
* Also printed (envelope.py): the seed amplitude when the loop gain passes 1, the filtered
* gate's error when BOOST falls (R3), t_settle beside BOOST's fall (R9), and the peak
* thin-oxide voltages over the start-up run: V(TP)-V(VTUNE), V(TN)-V(VTUNE), the pair's VGS and
* VGD (R5).
.include $ROOT/ip/vco_core.spice
.include $ROOT/ip/rufwakevco.spice

* code: bank code, 0 (VTUNE 1.08 V) or 7 (VTUNE 0); enfin: 1 for the final-value run
.param code=0 enfin=0 gn=0 f0=2.4e9 tsn=1n
.param tf1=200n te2={tf1+62.5n} tf2={te2+200n} te3={tf2+31n} tend={te3+300n}
VDD vdd 0 {vdd}
VEN en 0 pwl(0 {vdd*enfin} 100p {vdd} {tf1} {vdd} {tf1+100p} {vdd*enfin}
+ {te2} {vdd*enfin} {te2+100p} {vdd} {tf2} {vdd} {tf2+100p} {vdd*enfin} {te3} {vdd*enfin}
+ {te3+100p} {vdd})
* the receiver's bias generator: 50 uA from VDD into IBIAS, stepping with EN at 0, then on
IREF vdd ibias pwl(0 {50u*enfin} 100p 50u)
VTUNE vtune 0 {1.08*(1-code/7)}
VB2 b2 0 {vdd*code/7}
VB1 b1 0 {vdd*code/7}
VB0 b0 0 {vdd*code/7}
XDUT vdd 0 en b2 b1 b0 vtune ibias outp outn rufwakevco
* mixer model: the LO port of the receiver's mixer, 200 fF per side
CLP outp 0 200f
CLN outn 0 200f
* tank noise current (see above); INZ is the .noise run's probe (0 A in the transients)
VRI ri 0 dc 0 trrandom(2 {tsn} 0 1 0)
VRQ rq 0 dc 0 trrandom(2 {tsn} 0 1 0)
BNZ xdut.tp xdut.tn i={gn}*(v(ri)*cos(6.283185307*{f0}*time)+v(rq)*sin(6.283185307*{f0}*time))
INZ xdut.tp xdut.tn dc 0 ac 1
* 1 mV differential seed at the instant EN rises
.ic v(xdut.tp)={vdd+0.5m} v(xdut.tn)={vdd-0.5m}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach c 0 7
  alterparam code=$c
  alterparam enfin=0
  alterparam gn=0
  reset
  * tank noise at the power-down point, around the tank's resonance
  noise v(xdut.tp,xdut.tn) inz lin 141 1.8g 3.2g
  setplot noise1
  let k = 0
  let kmax = 0
  while k < length(frequency)
    if onoise_spectrum[k] > onoise_spectrum[kmax]
      let kmax = k
    end
    let k = k + 1
  end
  let fpk = frequency[kmax]
  let inpk = inoise_spectrum[kmax]
  let gnv = inpk / sqrt(1n)
  let fpk_ghz = fpk / 1e9
  let in_pa = inpk * 1e12
  echo "noise_f_c{$c}_ghz = $&fpk_ghz"
  echo "noise_in_c{$c}_pa_rthz = $&in_pa"
  alterparam gn=$&gnv
  alterparam f0=$&fpk
  reset
  * start-up from power-down, three EN edges
  save xdut.tp xdut.tn en xdut.boost xdut.nbias vtune xdut.xcore.tail
  tran 10p 793.5n 0 10p
  let tp = v(xdut.tp)
  let tn = v(xdut.tn)
  let en = v(en)
  let boost = v(xdut.boost)
  let nbias = v(xdut.nbias)
  let vtune = v(vtune)
  let tail = v(xdut.xcore.tail)
  wrdata startup_code{$c}.txt tp tn en boost nbias vtune tail
  destroy all
  * final value: from the enabled operating point
  alterparam enfin=1
  reset
  save xdut.tp xdut.tn xdut.nbias
  tran 10p 100n 0 10p
  let tp = v(xdut.tp)
  let tn = v(xdut.tn)
  let nbias = v(xdut.nbias)
  wrdata final_code{$c}.txt tp tn nbias
  destroy all
end
.endc
.end
