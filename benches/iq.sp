* iq: quiescent current, each block's share, output idle current
* X1, the whole IP, gives the VDD current (rows quiescent, quiescent_stretch). Beside it a copy
* of the IP built from its blocks takes each block's supply through its own 0 V ammeter, so every
* block figure is read at ports that survive extraction of ed_core: no device is read by name.
* Under mismatch X1 and the copy draw apart: the quiescent current is X1's sample, the block
* figures and the output idle current the copy's. Not covered: the current while slewing.
.include ../circuits/ensign_drive.spice
.include ../circuits/ed_core.spice

* ---- supply through 1 ohm, ramped from zero in 10 us; the copy has its own source
VDDs vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Rss VSS 0 1
VDDc vddsc 0 pwl(0 0 10u {vdd})
Rddc vddsc VDDC 1
Rssc VSSC 0 1

* ---- enable and code 32 (T5 high), each pin through its own 1 kohm
Ven en0 0 pwl(0 0 10u {vdd})
Ren en0 EN 1k
Renc en0 ENC 1k
Vt5 t5 0 pwl(0 0 10u {vdd})
Rt5 t5 T5 1k
Rt4 0 T4 1k
Rt3 0 T3 1k
Rt2 0 T2 1k
Rt1 0 T1 1k
Rt0 0 T0 1k
Rt5c t5 T5C 1k
Rt4c 0 T4C 1k
Rt3c 0 T3C 1k
Rt2c 0 T2C 1k
Rt1c 0 T1C 1k
Rt0c 0 T0C 1k

* ---- input behind 5 kohm
Vin in0 0 dc 1.5
Rin in0 INP 5k
Rinc in0 INPC 5k

* ---- the whole IP
X1 VDD VSS EN T5 T4 T3 T2 T1 T0 INP OUT OUT ensign_drive

* ---- the copy: blocks wired as circuits/ensign_drive.spice wires them, supplies on ammeters
* (a current into the block is positive; VSSO's is the current out of the output stage)
Vabias VDDC vdd_bias 0
Vainput VDDC vdd_input 0
Vaoutput VDDC vddo 0
Vadac VDDC vdd_dac 0
Vavsso vsso VSSC 0
xbias vdd_bias VSSC ENC pb pc nc nb idac ENI ENB ST ed_bias
xcore vdd_input VSSC vddo vsso INPC OUTC pb pc nc nb SNL SNR OUTC ENI ENB ST ed_core
xtrim vdd_dac VSSC T5C T4C T3C T2C T1C T0C idac SNL SNR ENI ed_trim

* ---- spec load on each, the 10 kohm returned to Vmid (the input level: no DC load current)
Rls OUT ol 300
Cl ol 0 50p
Rl OUT mid 10k
Rlsc OUTC olc 300
Clc olc 0 50p
Rlc OUTC mid 10k
Vmid mid 0 dc 1.5

.control
set num_threads=1
save v(vdd) vdds#branch vabias#branch vainput#branch vaoutput#branch vadac#branch vavsso#branch

* ---- enabled, 10 kohm at the input level: INP = 1.5, 0.25, 2.75 V, each from power-up
* every current is the mean over the last 1 us of a 30 us transient
foreach lev 150 025 275
  let level = $lev/100
  alter vin dc = $&level
  alter vmid dc = $&level
  tran 20n 30u uic
  let idd = -vdds#branch
  meas tran iq_a avg idd from=29u to=30u
  meas tran ibias_a avg vabias#branch from=29u to=30u
  meas tran iinput_a avg vainput#branch from=29u to=30u
  meas tran ivddo_a avg vaoutput#branch from=29u to=30u
  meas tran idac_a avg vadac#branch from=29u to=30u
  meas tran ivsso_a avg vavsso#branch from=29u to=30u
  let x = 1e6*iq_a
  set iq_$lev = $&x
  let x = 1e6*(ibias_a + iinput_a + ivddo_a + idac_a)
  set iqb_$lev = $&x
  let x = 1e6*ibias_a
  set ibias_$lev = $&x
  let x = 1e6*iinput_a
  set iinput_$lev = $&x
  let x = 1e6*ivddo_a
  set ioutput_$lev = $&x
  let x = 1e6*idac_a
  set idac_$lev = $&x
  let x = 0.5e6*(ivddo_a + ivsso_a)
  set iout_$lev = $&x
end

* ---- 10 kohm to ground, INP = 1.5 V
alter vin dc = 1.5
alter vmid dc = 0
tran 20n 30u uic
let idd = -vdds#branch
meas tran iqg_a avg idd from=29u to=30u
let x = 1e6*iqg_a
set iq_gnd = $&x

* ---- EN held low (design review R6)
alter vmid dc = 1.5
alter @ven[pwl] = [ 0 0 10u 0 ]
tran 20n 30u uic
let idd = -vdds#branch
meas tran iqo_a avg idd from=29u to=30u
let x = 1e6*iqo_a
set iq_off = $&x

* ---- print
echo "iq_ua = $iq_150"
echo "iq_blocks_ua = $iqb_150"
echo "iq_gnd_ua = $iq_gnd"
echo "iq_off_ua = $iq_off"
* ---- check the copy against X1 at 1.5 V: a copy that has drifted from ensign_drive.spice gives
* no block figure (the bench runs without mismatch; idle.sp holds the idle current over samples)
let dcopy = abs($iqb_150 - $iq_150)
let alive = $iq_150
if dcopy > 0.01*alive
  echo "iq: the block copy draws $iqb_150 uA and the whole IP $iq_150 uA, over 1% apart; the copy no longer matches ensign_drive.spice, so no block figure is printed"
else
  if alive < 10
    echo "iq: the IP draws only $iq_150 uA; the check is void, so no block figure is printed"
  else
    echo "i_bias_ua = $ibias_150"
    echo "i_input_ua = $iinput_150"
    echo "i_output_ua = $ioutput_150"
    echo "i_dac_ua = $idac_150"
    echo "iout_ua = $iout_150"
    echo "iout_ua_in025 = $iout_025"
    echo "iout_ua_in275 = $iout_275"
  end
end
.endc
.end
