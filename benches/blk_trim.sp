* blk_trim: ed_trim alone, the 6-bit PMOS trim DAC: unit current, DNL, supply current, turn-on
* Serves the trim budgets of the architecture (step ~0.40 mV = 2 I_u / Gm with I_u ~ 4.0 nA,
* unit sigma <= 5%, DAC supply <= 0.5 uA) at block level, at the corner signoff supplies.
* Mismatch comes only when the run is a sample.
* Bench parts: a stand-in for ed_bias's idac leg, the same diode (XMDACD: W=0.5 L=10 m=60
* mult=60) fed by an ideal 1 uA sink, and the same parking switch (W=1 L=0.5 PMOS to VDD, gate
* ENI). The 60 copies share one mismatch draw, which mult=60 scales to the area of all 60: a
* sample moves the gain of the whole DAC, not its DNL.
* SNL and SNR are held at 0.45 V by voltage sources (the ammeters; the product's summing nodes
* sit about 0.4 V above VSS). The code is one swept source decoded into CMOS bit levels, each
* bit through 1 kohm as from a chip pin. The DAC has its own supply source, so Vdac is the
* DAC's supply current alone (the diode's 1 uA is ed_bias's).
* The sink is 1 uA at every corner, so i_unit_na shows the DAC's ratio (design 4.0 nA); in the
* product I_u follows ed_bias's leg, which follows the bias current (blk_bias's ib_ua).
* Figures:
*   i_unit_na      (I(SNL) at code 63 - at code 0) / 63
*   i_sum_dev_pct  largest deviation of I(SNL) + I(SNR) over the 64 codes from code 0's
*   dnl_max_lsb, dnl_msb_lsb (code 31 -> 32), inl_max_lsb: of I(SNL) - I(SNR) against its
*                  endpoint line (codes 0 and 63)
*   i_supply_ua    DAC supply current at code 32
*   sn_sens_pct    full scale's largest change with SNL (code 63) or SNR (code 0) at 0.2..1.0 V
*   t_on_us, t_on10_us  from the enable (ENI and the sink step on again at 11 us, after 10 us
*                  parked with idac at VDD) until I(SNL) at code 63 stays within 1% (0.1 mV of offset at full
*                  range) or 10% of its DC value; mostly the 1 uA leg slewing the idac line
*                  (the units' 1260 um2 of gate and the diode's)
* Not covered: the buffer's offset (offset bench), ed_bias's real idac leg and its start-up
* (blk_bias, startup), the disabled leakage (the iq bench's EN-low current holds the whole IP),
* code-change glitches (the code is static in use).

* ---- supplies: the DAC's own (measured) and the stand-in diode's ---------------------------
Vdac VDD 0 {vdd}
Vref VDDB 0 {vdd}
* ENI: high for the DC sweeps; in the transient high, low from 1 us to 11 us, then high
VENI ENI 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.01u 0 11u 0 11.01u {vdd})

* ---- idac: stand-in for ed_bias's diode and parking switch; 1 uA, off from 1 us to 11 us
XDREF idac idac VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 m=60 mult=60 ad=0.145 as=0.145 pd=1.58 ps=1.58
IREF idac 0 dc 1u pwl(0 1u 1u 1u 1.1u 0 11u 0 11.1u 1u)
XPARK idac ENI VDDB VDDB sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- code: 0..63 decoded into bits at CMOS levels, 1 kohm pin resistance ------------------
VCODE code 0 dc 32
BT5 t5s 0 V = {vdd}*(floor((floor(v(code)+0.5))/32) - 2*floor((floor(v(code)+0.5))/64))
BT4 t4s 0 V = {vdd}*(floor((floor(v(code)+0.5))/16) - 2*floor((floor(v(code)+0.5))/32))
BT3 t3s 0 V = {vdd}*(floor((floor(v(code)+0.5))/8) - 2*floor((floor(v(code)+0.5))/16))
BT2 t2s 0 V = {vdd}*(floor((floor(v(code)+0.5))/4) - 2*floor((floor(v(code)+0.5))/8))
BT1 t1s 0 V = {vdd}*(floor((floor(v(code)+0.5))/2) - 2*floor((floor(v(code)+0.5))/4))
BT0 t0s 0 V = {vdd}*(floor(v(code)+0.5) - 2*floor((floor(v(code)+0.5))/2))
RT5 t5s T5 1k
RT4 t4s T4 1k
RT3 t3s T3 1k
RT2 t2s T2 1k
RT1 t1s T1 1k
RT0 t0s T0 1k

* ---- summing nodes held at 0.45 V (current into the source = current the DAC delivers) ----
VSNL SNL 0 0.45
VSNR SNR 0 0.45

XDUT VDD 0 T5 T4 T3 T2 T1 T0 idac SNL SNR ENI ed_trim

.control
set num_threads=1
* results carried between analyses live in the const plot (current until the first analysis)
let ifs63 = 0
let sl = -1
let sr = -1

* ---- 1. all 64 codes ------------------------------------------------------------------------
dc VCODE 0 63 1
let il = i(vsnl)
let ir = i(vsnr)
if length(il) = 64
  let idf = il - ir
  let isum = il + ir
  let i_unit_na = 1e9*(il[63] - il[0])/63
  let i_sum_dev_pct = 100*vecmax(abs(isum/isum[0] - 1))
  let step = (idf[63] - idf[0])/63
  let dnl = (idf[1,63] - idf[0,62])/step - 1
  let dnl_max_lsb = vecmax(abs(dnl))
  let dnl_msb_lsb = dnl[31]
  let inl = (idf - idf[0] - vector(64)*step)/step
  let inl_max_lsb = vecmax(abs(inl))
  let i_supply_ua = -1e6*i(vdac)[32]
  print i_unit_na i_sum_dev_pct dnl_max_lsb dnl_msb_lsb inl_max_lsb i_supply_ua
  let const.ifs63 = il[63]
else
  echo "blk_trim: the code sweep did not return 64 points; no code figures, no turn-on"
end

* ---- 2. output compliance: SNL (code 63) and SNR (code 0) swept 0.2..1.0 V ------------------
* the largest relative change of the full scale against its value at 0.45 V (index 5)
alter VCODE dc = 63
dc VSNL 0.2 1.0 0.05
if length(i(vsnl)) = 17
  let const.sl = vecmax(abs(i(vsnl)/i(vsnl)[5] - 1))
end
alter VSNL dc = 0.45
alter VCODE dc = 0
dc VSNR 0.2 1.0 0.05
if length(i(vsnr)) = 17
  let const.sr = vecmax(abs(i(vsnr)/i(vsnr)[5] - 1))
end
alter VSNR dc = 0.45
if const.sl < 0 | const.sr < 0
  echo "blk_trim: a summing-node sweep was incomplete; no sn_sens_pct"
else
  let sn_sens_pct = 100*const.sl
  if const.sr > const.sl
    let sn_sens_pct = 100*const.sr
  end
  print sn_sens_pct
end

* ---- 3. turn-on at code 63 ------------------------------------------------------------------
* Starts enabled (the operating point of the DC sweeps), is disabled from 1 us to 11 us, as
* EN low parks idac at VDD, and is timed from the enable at 11 us. (An operating point with
* every unit off is ill-conditioned: the stacks' inner nodes float.)
alter VCODE dc = 63
tran 20n 30u
let n = length(time)
if time[n - 1] < 29.9e-6
  echo "blk_trim: the transient stopped early; no turn-on figures"
else
  if const.ifs63 > 0
    let ierr = abs(i(vsnl)/const.ifs63 - 1)
    let tus = 1e6*time - 11
    meas tran t_on_us find tus when ierr=0.01 cross=last
    meas tran t_on10_us find tus when ierr=0.1 cross=last
  else
    echo "blk_trim: no DC full scale to time against; no turn-on figures"
  end
end
.endc
.end
