* offset loop filter

.subckt offset_filter vdd vss vcm ifp ifn fp fn fast pdi pdb

* buffer fast for the switch gates
xif1n fastb fast vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ small, a few fF of switch gate
xif1p fastb fast vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xif2n fastd fastb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xif2p fastd fastb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* split each resistor into 20 segments of 165 kOhm
xrp1 ifp rp1 vss rhigh w=0.5u l=50.8u b=0  $ 3.3 MOhm a side at typ, f_p 0.5 kHz
xrp2 rp1 rp2 vss rhigh w=0.5u l=50.8u b=0
xrp3 rp2 rp3 vss rhigh w=0.5u l=50.8u b=0
xrp4 rp3 rp4 vss rhigh w=0.5u l=50.8u b=0
xrp5 rp4 rp5 vss rhigh w=0.5u l=50.8u b=0
xrp6 rp5 rp6 vss rhigh w=0.5u l=50.8u b=0
xrp7 rp6 rp7 vss rhigh w=0.5u l=50.8u b=0
xrp8 rp7 rp8 vss rhigh w=0.5u l=50.8u b=0
xrp9 rp8 rp9 vss rhigh w=0.5u l=50.8u b=0
xrp10 rp9 rp10 vss rhigh w=0.5u l=50.8u b=0
xrp11 rp10 rp11 vss rhigh w=0.5u l=50.8u b=0
xrp12 rp11 rp12 vss rhigh w=0.5u l=50.8u b=0
xrp13 rp12 rp13 vss rhigh w=0.5u l=50.8u b=0
xrp14 rp13 rp14 vss rhigh w=0.5u l=50.8u b=0
xrp15 rp14 rp15 vss rhigh w=0.5u l=50.8u b=0
xrp16 rp15 rp16 vss rhigh w=0.5u l=50.8u b=0
xrp17 rp16 rp17 vss rhigh w=0.5u l=50.8u b=0
xrp18 rp17 rp18 vss rhigh w=0.5u l=50.8u b=0
xrp19 rp18 ap vss rhigh w=0.5u l=50.8u b=0
xrp20 ap fp vss rhigh w=0.5u l=50.8u b=0

xrn1 ifn rn1 vss rhigh w=0.5u l=50.8u b=0
xrn2 rn1 rn2 vss rhigh w=0.5u l=50.8u b=0
xrn3 rn2 rn3 vss rhigh w=0.5u l=50.8u b=0
xrn4 rn3 rn4 vss rhigh w=0.5u l=50.8u b=0
xrn5 rn4 rn5 vss rhigh w=0.5u l=50.8u b=0
xrn6 rn5 rn6 vss rhigh w=0.5u l=50.8u b=0
xrn7 rn6 rn7 vss rhigh w=0.5u l=50.8u b=0
xrn8 rn7 rn8 vss rhigh w=0.5u l=50.8u b=0
xrn9 rn8 rn9 vss rhigh w=0.5u l=50.8u b=0
xrn10 rn9 rn10 vss rhigh w=0.5u l=50.8u b=0
xrn11 rn10 rn11 vss rhigh w=0.5u l=50.8u b=0
xrn12 rn11 rn12 vss rhigh w=0.5u l=50.8u b=0
xrn13 rn12 rn13 vss rhigh w=0.5u l=50.8u b=0
xrn14 rn13 rn14 vss rhigh w=0.5u l=50.8u b=0
xrn15 rn14 rn15 vss rhigh w=0.5u l=50.8u b=0
xrn16 rn15 rn16 vss rhigh w=0.5u l=50.8u b=0
xrn17 rn16 rn17 vss rhigh w=0.5u l=50.8u b=0
xrn18 rn17 rn18 vss rhigh w=0.5u l=50.8u b=0
xrn19 rn18 an vss rhigh w=0.5u l=50.8u b=0
xrn20 an fn vss rhigh w=0.5u l=50.8u b=0

* bypass the first 19 segments when fast is high
xsnp ifp fastd ap vss sg13_lv_nmos w=1u l=0.13u ng=1    $ 1 um keeps Ron well below R at slow_cold
xssp ifp fastb ap vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsnn ifn fastd an vss sg13_lv_nmos w=1u l=0.13u ng=1
xssn ifn fastb an vdd sg13_lv_pmos w=1u l=0.13u ng=1

* cancel channel charge on the filter side
xdnp ap fastb ap vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ absorbs half the channel charge
xdpp ap fastd ap vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdnn an fastb an vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdpn an fastd an vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* hold the filtered output on C_d, halves with swapped plates
xcda fp fn cap_cmim w=126u l=126u    $ 24 pF each, 48 pF in all
xcdb fn fp cap_cmim w=126u l=126u

* tie fp and fn to vcm in power-down
xcnp fp pdi vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ pass gate, conducts at 1.08 V
xcpp fp pdb vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcnn fn pdi vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcpn fn pdb vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

.ends offset_filter
