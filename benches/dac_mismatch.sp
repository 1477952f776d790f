dac_mismatch: bit capacitances of both DAC arrays

* Both arrays are in one deck because every deck of a mismatch sample shares one seed.
* Each array's vss follows its bottom plates in AC, so the plate wire loads carry no
* current and every bottom-plate source reads its own bit alone. At 10 kHz the 100 ohm
* sources shift a reading by less than 1e-9 of itself.

* SIDE P
vtop_p top_p 0 0
vvss_p svss_p 0 dc 0 ac 1
rvss_p svss_p vss_p 100
vp9 sp9 0 dc 0 ac 1
rp9 sp9 bp9 100
vp8 sp8 0 dc 0 ac 1
rp8 sp8 bp8 100
vp7 sp7 0 dc 0 ac 1
rp7 sp7 bp7 100
vp6 sp6 0 dc 0 ac 1
rp6 sp6 bp6 100
vp5 sp5 0 dc 0 ac 1
rp5 sp5 bp5 100
vp4 sp4 0 dc 0 ac 1
rp4 sp4 bp4 100
vp3 sp3 0 dc 0 ac 1
rp3 sp3 bp3 100
vp2 sp2 0 dc 0 ac 1
rp2 sp2 bp2 100
vp1 sp1 0 dc 0 ac 1
rp1 sp1 bp1 100
vp0 sp0 0 dc 0 ac 1
rp0 sp0 bp0 100
vpd spd 0 dc 0 ac 1
rpd spd bpd 100
xarray_p top_p bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd vss_p sar_dac_array

* SIDE N
vtop_n top_n 0 0
vvss_n svss_n 0 dc 0 ac 1
rvss_n svss_n vss_n 100
vn9 sn9 0 dc 0 ac 1
rn9 sn9 bn9 100
vn8 sn8 0 dc 0 ac 1
rn8 sn8 bn8 100
vn7 sn7 0 dc 0 ac 1
rn7 sn7 bn7 100
vn6 sn6 0 dc 0 ac 1
rn6 sn6 bn6 100
vn5 sn5 0 dc 0 ac 1
rn5 sn5 bn5 100
vn4 sn4 0 dc 0 ac 1
rn4 sn4 bn4 100
vn3 sn3 0 dc 0 ac 1
rn3 sn3 bn3 100
vn2 sn2 0 dc 0 ac 1
rn2 sn2 bn2 100
vn1 sn1 0 dc 0 ac 1
rn1 sn1 bn1 100
vn0 sn0 0 dc 0 ac 1
rn0 sn0 bn0 100
vnd snd 0 dc 0 ac 1
rnd snd bnd 100
xarray_n top_n bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bnd vss_n sar_dac_array

.control
set num_threads=1
ac lin 1 10k 10k
let scale = -1e15/(2*pi*1e4)

* CAPACITANCE OF EACH BIT (fF)
foreach side p n
  foreach bit 9 8 7 6 5 4 3 2 1 0 d
    let c{$side}{$bit}_ff = imag(i(v{$side}{$bit}))*scale
    print c{$side}{$bit}_ff
  end
end

* MIDSCALE STEP
* The unit is a side's total over 1024. The step is C9 less the rest of the side, and the
* midscale DNL counts bit 9 of both sides against bits 8 to 0 and one unit.
foreach side p n
  let lower{$side} = c{$side}8_ff + c{$side}7_ff + c{$side}6_ff + c{$side}5_ff + c{$side}4_ff + c{$side}3_ff + c{$side}2_ff + c{$side}1_ff + c{$side}0_ff
  let unit_{$side}_ff = (c{$side}9_ff + lower{$side} + c{$side}d_ff)/1024
  let step_{$side}_units = (c{$side}9_ff - lower{$side} - c{$side}d_ff)/unit_{$side}_ff
  let carry_{$side}_units = (c{$side}9_ff - lower{$side})/unit_{$side}_ff - 1
  print unit_{$side}_ff step_{$side}_units
end
let midscale_dnl_lsb = (carry_p_units + carry_n_units)/2
print midscale_dnl_lsb
.endc

.end
