rufwakevco start-up: enable to the envelope within +-10% of its final value
*==============================================================================
* startup.sp                Start-up from power-down, one EN edge
*==============================================================================
.include $ROOT/ip/rufwakevco.spice

*------------------------------------------------------------------- parameters
.param code=0 enfin=0 gn=0 f0=2.4e9 tsn=1n
.param tk=1n qk=0 tw=20p rh=1e12
.param vtdc={1.08*(1-code/7)} bdc={code/7}

*------------------------------------------------------------------- supply, reference
VDD    vdd   0     {vdd}
IREF   vdd   ibias pwl(0 {50u*enfin} 100p 50u)                          ; steps with EN

*------------------------------------------------------------------- drivers
VENB   enb   0     pwl(0 {vdd*(1-enfin)} 100p 0)                        ; EN-bar, EN rises at 0
XDEN   en    enb   vdd   0     sg13g2_inv_1                             ; standard-cell edge
VBB    bb    0     {vdd*(1-bdc)}
XDB2   b2    bb    vdd   0     sg13g2_inv_1
XDB1   b1    bb    vdd   0     sg13g2_inv_1
XDB0   b0    bb    vdd   0     sg13g2_inv_1
VVT    vtsrc 0     {vtdc}
RLF    vtsrc vtune 10k                                                  ; loop filter output
CLF    vtune 0     10p

*------------------------------------------------------------------- macro, load
XDUT   vdd   0     en    b2    b1    b0    vtune ibias outp  outn  rufwakevco
CLP    outp  0     200f                                                 ; mixer LO port
CLN    outn  0     200f

*------------------------------------------------------------------- tank seed
VRI    ri    0     dc 0 trrandom(2 {tsn} {tsn/2} 1 0)                   ; draws half a step off the deck's round-time edges
VRQ    rq    0     dc 0 trrandom(2 {tsn} {tsn/2} 1 0)
BNZ    xdut.tp xdut.tn i={gn}*(v(ri)*cos(6.283185307*{f0}*time)+v(rq)*sin(6.283185307*{f0}*time))
INZ    xdut.tp xdut.tn dc 0 ac 1                                        ; .noise probe
IKICK  xdut.tn xdut.tp pwl(0 0 {tk-tw} 0 {tk-tw/2} {2*qk/tw} {tk} 0)   ; charge kick, ends at tk

*------------------------------------------------------------------- final-value hold
RHOLD  ibias xdut.nbias {rh}                                            ; 3k in the final-value run

* The 1 mV seed decays before the loop gain exists (design review R4), so a narrowband
* noise current at the tank's resonance keeps it alive: gn from the passive tank's .noise.
* The seed is a charge, not a .ic, so that no current flows in the coil (G4): it ends at
* EN's 50% point, sized by a trial kick to leave TP-TN at 1 mV there.
* The final-value run holds NBIAS's DC at IBIAS through 3 kOhm: the gate filter's settled
* state, reached in ~10 ns rather than several us through 1 MOhm (G2). It starts settled, not
* from the seed: a kick to the amplitude that the start-up run ends with, so 20 ns settle the
* last few percent before the 40 ns that give the final value.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set tsu = 300e-9
set tfin = 60e-9
foreach c 0 7
  alterparam code=$c
  alterparam enfin=0
  alterparam gn=0
  alterparam tk=1n
  alterparam qk=0
  alterparam rh=1e12
  reset
  *------------------------------------------------------------------- seed size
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
  *------------------------------------------------------------------- seed charge
  save en vdd xdut.tp xdut.tn
  tran 10p 4n 0 10p
  let vh = 0.5 * v(vdd)[0]
  meas tran seed_t_s when v(en)=$&vh rise=1
  let vd = v(xdut.tp) - v(xdut.tn)
  meas tran seed_vd0_v find vd at=$&seed_t_s
  let tcal = seed_t_s + 20p
  set ten = "$&seed_t_s"
  set vd0 = "$&seed_vd0_v"
  set tc = "$&tcal"
  destroy all
  alterparam tk=$ten
  alterparam qk=1f
  reset
  save xdut.tp xdut.tn
  tran 10p $tc 0 10p
  let vd = v(xdut.tp) - v(xdut.tn)
  meas tran seed_vd1_v find vd at=$ten
  let qs = 1f * (1m - ($vd0)) / (seed_vd1_v - ($vd0))
  let qs_fc = qs * 1e15
  echo "seed_q_c{$c}_fc = $&qs_fc"
  alterparam qk=$&qs
  set qsv = "$&qs"
  destroy all
  reset
  *------------------------------------------------------------------- start-up
  save xdut.tp xdut.tn en xdut.boost xdut.nbias vtune xdut.xcore.tail
  save l.xdut.xcoil.l1#branch l.xdut.xcoil.l2#branch
  tran 10p $tsu 0 10p
  let tp = v(xdut.tp)
  let tn = v(xdut.tn)
  let en = v(en)
  let boost = v(xdut.boost)
  let nbias = v(xdut.nbias)
  let vtune = v(vtune)
  let tail = v(xdut.xcore.tail)
  let il = (i(l.xdut.xcoil.l1) + i(l.xdut.xcoil.l2)) / 2
  wrdata startup_code{$c}.txt tp tn en boost nbias vtune tail il
  echo "# end $tsu" >> startup_code{$c}.txt
  let vd = tp - tn
  let tae = $tsu - 10e-9
  meas tran aend_v max vd from=$&tae to=$tsu
  set aend = "$&aend_v"
  destroy all
  *------------------------------------------------------------------- final value
  let qf = $qsv * $aend / 1m
  alterparam enfin=1
  alterparam tk=100p
  alterparam qk=$&qf
  alterparam rh=3k
  reset
  save xdut.tp xdut.tn xdut.nbias ibias
  tran 10p $tfin 0 10p
  let tp = v(xdut.tp)
  let tn = v(xdut.tn)
  let nbias = v(xdut.nbias)
  let ibias = v(ibias)
  wrdata final_code{$c}.txt tp tn nbias ibias
  echo "# end $tfin" >> final_code{$c}.txt
  destroy all
end
.endc
.end
