* iq: quiescent current, each block's share, output idle current
* X1, the whole IP, gives the VDD current (rows quiescent, quiescent_stretch). Beside it a copy
* of the IP built from its blocks takes each block's supply through its own 0 V ammeter, so every
* block figure is read at ports that survive extraction of ed_core: no device is read by name.
* Not covered: mismatch (the copy would draw its own), the current while slewing.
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
save vdds#branch vabias#branch vainput#branch vaoutput#branch vadac#branch vavsso#branch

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
  let iq_ua = 1e6*iq_a
  let iq_blocks_ua = 1e6*(ibias_a + iinput_a + ivddo_a + idac_a)
  let iout_ua = 0.5e6*(ivddo_a + ivsso_a)
  if $lev = 150
    echo "iq_ua = $&iq_ua"
  end
  * check the copy against X1: a copy that has drifted from ensign_drive.spice gives no figure
  if abs(iq_blocks_ua - iq_ua) > 0.01*iq_ua
    echo "iq: at INP $&level V the block copy draws $&iq_blocks_ua uA and the whole IP $&iq_ua uA, over 1% apart; the copy no longer matches ensign_drive.spice, so no block figure is printed"
  else
    if $lev = 150
      let i_bias_ua = 1e6*ibias_a
      let i_input_ua = 1e6*iinput_a
      let i_output_ua = 1e6*ivddo_a
      let i_dac_ua = 1e6*idac_a
      echo "iq_blocks_ua = $&iq_blocks_ua"
      echo "i_bias_ua = $&i_bias_ua"
      echo "i_input_ua = $&i_input_ua"
      echo "i_output_ua = $&i_output_ua"
      echo "i_dac_ua = $&i_dac_ua"
      echo "iout_ua = $&iout_ua"
    else
      echo "iout_ua_in$lev = $&iout_ua"
    end
  end
end

* ---- 10 kohm to ground, INP = 1.5 V
alter vin dc = 1.5
alter vmid dc = 0
tran 20n 30u uic
let idd = -vdds#branch
meas tran iqg_a avg idd from=29u to=30u
let iq_gnd_ua = 1e6*iqg_a
echo "iq_gnd_ua = $&iq_gnd_ua"

* ---- EN held low (design review R6)
alter vmid dc = 1.5
alter @ven[pwl] = [ 0 0 10u 0 ]
tran 20n 30u uic
let idd = -vdds#branch
meas tran iqo_a avg idd from=29u to=30u
let iq_off_ua = 1e6*iqo_a
echo "iq_off_ua = $&iq_off_ua"
.endc
.end
