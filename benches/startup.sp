rufwakevco start-up: enable to the envelope within +-10% of its final value
*==============================================================================
* startup.sp                Start-up from power-down, one EN edge
*==============================================================================
.include $ROOT/ip/rufwakevco.spice

*------------------------------------------------------------------- parameters
.param code=0 enfin=0 gn=0 f0=2.4e9 tsn=1n tend=300n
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
VRI    ri    0     dc 0 trrandom(2 {tsn} 0 1 0)
VRQ    rq    0     dc 0 trrandom(2 {tsn} 0 1 0)
BNZ    xdut.tp xdut.tn i={gn}*(v(ri)*cos(6.283185307*{f0}*time)+v(rq)*sin(6.283185307*{f0}*time))
INZ    xdut.tp xdut.tn dc 0 ac 1                                        ; .noise probe
.ic v(xdut.tp)={vdd+0.5m} v(xdut.tn)={vdd-0.5m}                         ; 1 mV seed

* The 1 mV seed decays before the loop gain exists (design review R4), so a narrowband
* noise current at the tank's resonance keeps it alive: gn from the passive tank's .noise.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach c 0 7
  alterparam code=$c
  alterparam enfin=0
  alterparam gn=0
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
  *------------------------------------------------------------------- start-up
  save xdut.tp xdut.tn en xdut.boost xdut.nbias vtune xdut.xcore.tail
  tran 10p 300n 0 10p
  let tp = v(xdut.tp)
  let tn = v(xdut.tn)
  let en = v(en)
  let boost = v(xdut.boost)
  let nbias = v(xdut.nbias)
  let vtune = v(vtune)
  let tail = v(xdut.xcore.tail)
  wrdata startup_code{$c}.txt tp tn en boost nbias vtune tail
  destroy all
  *------------------------------------------------------------------- final value
  alterparam enfin=1
  reset
  save xdut.tp xdut.tn xdut.nbias
  tran 10p 80n 0 10p
  let tp = v(xdut.tp)
  let tn = v(xdut.tn)
  let nbias = v(xdut.nbias)
  wrdata final_code{$c}.txt tp tn nbias
  destroy all
end
.endc
.end
