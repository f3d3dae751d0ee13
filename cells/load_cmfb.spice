* PMOS load with common-mode feedback

.subckt load_cmfb vdd vss ifp ifn vcm ctap cmsense ibcm pdb

* source the load current, P1
xp1a ifp gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5  ; 0.50 mA a side at 2.5 uA/um (held, typ), long L for r_o
xp1b ifp gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5  ; Vsg 0.67 V at slow_cold leaves 0.41 V on the gate line
xp1c ifp gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5
xp1d ifp gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5

* source the load current, P2
xp2a ifn gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5
xp2b ifn gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5
xp2c ifn gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5
xp2d ifn gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5

* sense the output common mode
* RL is 8.0 kOhm per half, raised from the first cut's 3.4 kOhm when the quad gate servo came in.
* It carries about half of the held output conductance (3.7 kOhm a side from the hpf band gain of
* 35.9 dB and gm1 of 17 mS, typ, extracted core), the loads, the injection mirrors and the quad
* the rest. Its noise is 0.3 % of the output noise at 10 MHz (noise testbench, typ, extracted core).
xrlp ifp ctap vss rppd w=2u l=62u b=0  ; 8.0 kOhm typ, 7.2 kOhm bcs (rppd .op)
xrln ctap ifn vss rppd w=2u l=62u b=0  ; as xrlp

* mirror the amplifier tail
xmbias ibcm ibcm biasfoot vss sg13_lv_nmos w=8u l=1u ng=2  ; 20 uA at 2.5 uA/um, 8 um2 for matching (gm/ID table, L 1)
xmbiasfoot biasfoot pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; matches the tail foot
xmtail tail ibcm tailfoot vss sg13_lv_nmos w=8u l=1u ng=2  ; 1:1
xmtailfoot tailfoot pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; opens the tail in power-down, the L 1 mirror leaks 80 nA at fast_hot

* compare with vcm
xmref gate vcm tail vss sg13_lv_nmos w=8u l=1u ng=2         ; 10 uA at 1.25 uA/um, gm/ID 17, gm 0.17 mS (gm/ID table, L 1)
xmsense mirror cmsense tail vss sg13_lv_nmos w=8u l=1u ng=2  ; as xmref
xpmirror mirror mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2   ; 1.25 uA/um, lifts the sense drain about 20 mV at fast_hot_low
xpout gate mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2      ; as xpmirror

* compensate the loop
* Return Cc to ctap, so RL/2 acts as the nulling resistor and the probe at cmsense still sees the whole loop.
xcc gate ctap cap_cmim w=28.5u l=28.5u  ; 1.2 pF, for the larger injection mirrors' drains on the outputs

* clamp the loads off in power-down
xpclamp gate pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; pulls the 3 pF gate line to vdd in well under 1 ns

.ends load_cmfb
