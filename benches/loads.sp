* loads: loop gain of the follower over the passive load set (rows load_gain_margin, load_phase_margin)
.include ../circuits/ensign_drive.spice
.include ../circuits/ed_core.spice
.param vin=1.5

* supply: DC value for the operating point, a 10 us ramp from zero for the transient
VDDs vdds 0 dc {vdd} pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Rss VSS 0 1

* enable and code 32 (T5 high, T4..T0 low), all through 1 kohm
Ven en0 0 dc {vdd} pwl(0 0 10u {vdd})
Ren en0 EN 1k
Rt5 en0 T5 1k
Rt4 0 T4 1k
Rt3 0 T3 1k
Rt2 0 T2 1k
Rt1 0 T1 1k
Rt0 0 T0 1k

* input: the DAC as a source behind 5 kohm
Vin in0 0 dc {vin}
Rin in0 INP 5k
X1 VDD VSS EN T5 T4 T3 T2 T1 T0 INP INN OUT ensign_drive

* probe the loop at INN (Middlebrook): zero DC, one injection active a run
Vinj INN OUT dc 0 ac 1
Iinj 0 OUT dc 0 ac 0

* load: every part always present, the unused ones altered to 0 F or 1 Tohm, so that the
* netlist never changes; straight on OUT (Cd, Rd), through 300 ohm (Rs, Cs) with 10 kohm (Rl)
Cd OUT 0 0
Rd OUT 0 1e12
Rs OUT ol 300
Cs ol 0 0
Rl OUT 0 1e12

.control
set num_threads=1
save v(out) v(inn) vinj#branch v(x1.xbias.rbs)

* list the loads: d straight on OUT, s through 300 ohm with 10 kohm (d5p100k: 5 pF with
* 100 kohm); then Cd, Rd, Cs, Rl by index
compose cdl values 0 5e-12 5e-12 5e-12 20e-12 20e-12 20e-12 50e-12 50e-12 50e-12 0 0 0
compose rdl values 1e12 1e12 1e5 5e3 1e12 1e5 5e3 1e12 1e5 5e3 1e12 1e12 1e12
compose csl values 0 0 0 0 0 0 0 0 0 0 50e-12 200e-12 1e-9
compose rll values 1e12 1e12 1e12 1e12 1e12 1e12 1e12 1e12 1e12 1e12 1e4 1e4 1e4
* keep the worst figures in the const plot; ok stays 1 only if every check holds
let gmw = 1000
let pmw = 1000
let fuw = 1e12
let fuh = 0
let ok = 1
set gmwhere = none
set pmwhere = none

* levels named in centivolts: 025 = 0.25 V
foreach lev 025 150 275
  let vlev = $lev/100
  alter vin dc = $&vlev
  let k = 0
  foreach ld open d5p d5p100k d5p5k d20p d20p100k d20p5k d50p d50p100k d50p5k s50p s200p s1n
    let cdv = cdl[k]
    let rdv = rdl[k]
    let csv = csl[k]
    let rlv = rll[k]
    alter cd = $&cdv
    alter rd = $&rdv
    alter cs = $&csv
    alter rl = $&rlv
    alter vinj acmag = 1
    alter iinj acmag = 0
    op
    let ib_op = 1e6*v(x1.xbias.rbs)/70.9k
    let out_op = v(out)
    set pop = $curplot

    * check the operating point against a power-up transient, once a level, with 50 pF and
    * 5 kohm straight on OUT: the heaviest DC load of the set, farthest from the idle state
    if k = 9
      tran 20n 40u uic
      let n = length(time)
      let ib_tr = 1e6*v(x1.xbias.rbs)[n-1]/70.9k
      let out_tr = v(out)[n-1]
      let dib = 100*abs({$pop}.ib_op - ib_tr)/ib_tr
      let dout = 1000*abs({$pop}.out_op - out_tr)
      let ibop_l = {$pop}.ib_op
      echo "ibias_op_ua_in$lev = $&ibop_l"
      echo "ibias_tran_ua_in$lev = $&ib_tr"
      echo "dout_op_tran_mv_in$lev = $&dout"
      if dib > 1
        echo "loads: at level in$lev the operating point's bias differs from the power-up transient's"
        let const.ok = 0
      end
      if dout > 0.1
        echo "loads: at level in$lev the operating point's OUT differs from the power-up transient's"
        let const.ok = 0
      end
      set ptr = $curplot
      setplot $pop
      destroy $ptr
    end

    * inject the voltage, then the current
    ac dec 40 10 1g
    let tv = -v(out)/v(inn)
    set p1 = $curplot
    alter vinj acmag = 0
    alter iinj acmag = 1
    ac dec 40 10 1g
    let iinn = -vinj#branch
    let ti = (1 - iinn)/iinn
    let t = ({$p1}.tv*ti - 1)/({$p1}.tv + ti + 2)
    let mag = db(t)
    let ph = 180/pi*cph(t)
    let re = real(t)
    let im = imag(t)
    let f = real(frequency)
    let n = length(f)

    * find every -180 degree crossing: Im T changes sign where Re T, interpolated, is negative
    let ia = im[0,n-2]
    let ib = im[1,n-1]
    let same = ia eq ib
    let frac = ia/(ia - ib + same)
    let rex = re[0,n-2] + frac*(re[1,n-1] - re[0,n-2])
    let magx = mag[0,n-2] + frac*(mag[1,n-1] - mag[0,n-2])
    let c180 = ((ia*ib) le 0)*(1 - same)*(rex lt 0)
    let gm = vecmin(c180*(-magx) + (1 - c180)*1000)
    if gm > 999
      echo "loads: no -180 degree crossing up to 1 GHz at level in$lev, load $ld"
    end

    * find every 0 dB crossing; f_u is the first falling one
    let ma = mag[0,n-2]
    let mb = mag[1,n-1]
    let msame = ma eq mb
    let mfrac = ma/(ma - mb + msame)
    let c0 = ((ma*mb) le 0)*(1 - msame)
    let phx = ph[0,n-2] + mfrac*(ph[1,n-1] - ph[0,n-2])
    let pmx = 180 + phx
    let pmx = pmx - 360*floor((pmx + 180)/360)
    let pm = vecmin(c0*pmx + (1 - c0)*1000)
    let fx = f[0,n-2]*exp(c0*mfrac*ln(f[1,n-1]/f[0,n-2]))
    let cfu = c0*(ma gt 0)
    let fu = vecmin(cfu*fx + (1 - cfu)*1e12)
    let fu_mhz = fu/1e6

    * print the pair for this load and level
    if fu > 1e11
      echo "loads: no 0 dB crossing at level in$lev, load $ld"
      let const.ok = 0
    end
    echo "gm_db_in{$lev}_$ld = $&gm"
    echo "pm_deg_in{$lev}_$ld = $&pm"
    echo "fu_mhz_in{$lev}_$ld = $&fu_mhz"
    if gm < const.gmw
      let const.gmw = gm
      set gmwhere = "load $ld, level in$lev"
    end
    if pm < const.pmw
      let const.pmw = pm
      set pmwhere = "load $ld, level in$lev"
    end
    if fu_mhz < const.fuw
      let const.fuw = fu_mhz
    end
    if fu_mhz > const.fuh
      let const.fuh = fu_mhz
    end
    set p2 = $curplot
    setplot const
    destroy $pop $p1 $p2
    let k = k + 1
  end
end

* print the least margins with the load and level that give them
setplot const
echo "fu_min_mhz = $&fuw"
echo "fu_max_mhz = $&fuh"
echo "least gain margin: $gmwhere"
echo "least phase margin: $pmwhere"
if ok = 1
  echo "gm_db = $&gmw"
  echo "pm_deg = $&pmw"
else
  echo "loads: no gm_db or pm_deg, a check failed"
end
.endc
.end
