* LO buffer with regulated rail

.subckt lo_buffer vdd vss lop lon lobp lobn vcm ibl pdi pdb vlo vlofb

* mirror the bias into the tails
xmbias ibl ibl biasfoot vss sg13_lv_nmos w=2u l=0.5u ng=1         $ 20 uA at 10 uA/um, vgs 0.48 V typ (gm/ID table, L 0.5)
xmbiasfoot biasfoot pdb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1  $ feet scale with their legs, so the drops match
xmbiasoff ibl pdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        $ minimum, only holds the line low
xmtail tail ibl tailfoot vss sg13_lv_nmos w=110u l=0.5u ng=22     $ 55 x, 1.1 mA sets I*R 0.6 V

* The foot stacks the tail off in power-down. Long-L NMOS leaks about 10 uA/mm
* at fast_hot, and without the foot the tail drains vlo and the pass device tops it up.
xmtailfoot tailfoot pdb vss vss sg13_lv_nmos w=44u l=0.13u ng=8   $ 55 x foot

* switch the LO
xmlop lobn lop tail vss sg13_lv_nmos w=24u l=0.13u ng=8   $ 46 uA/um fully steered, commutes with 0.25 V peak
xmlon lobp lon tail vss sg13_lv_nmos w=24u l=0.13u ng=8
xrloadp vlo lobp vss rppd w=3u l=6.0u b=0                  $ 540 Ohm typ, low level 0.43 V at fast_hot
xrloadn vlo lobn vss rppd w=3u l=6.0u b=0

* compare the divided rail with vcm
xmampbias ampsrc ibl ampfoot vss sg13_lv_nmos w=4u l=0.5u ng=2    $ 2 x, 40 uA sets the rail slew at wake-up
xmampfoot ampfoot pdb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1    $ 2 x foot
xmampfb mirror fb ampsrc vss sg13_lv_nmos w=8u l=1u ng=2          $ 2.5 uA/um, gm/ID 12 to 17 (gm/ID table, L 1), small load on the divider
xmampref gate vcm ampsrc vss sg13_lv_nmos w=8u l=1u ng=2
xmampmd mirror mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2         $ 2.5 uA/um, vsg 0.6 V typ (gm/ID table, L 1)
xmampmo gate mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xccomp gate vlo cap_cmim w=16u l=16u                              $ 0.4 pF Miller, crossover 16 to 40 MHz

* drive the rail
xmpass vlo gate vdd vdd sg13_lv_pmos w=160u l=0.2u ng=32   $ 2 mA at 80 mV dropout and 0.2 V gate, slow_cold
xmpassoff gate pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcrail vlo vss cap_cmim w=50u l=50u                        $ 3.7 pF, 2 mV of LO ripple

* divide the rail
xrtop1 vlofb top1 vss rhigh w=0.5u l=3.6u b=0              $ 12 kOhm units, 2 over 3 sets vlo = vcm / 0.6
xrtop2 top1 fb vss rhigh w=0.5u l=3.6u b=0
xrbottom1 fb bottom1 vss rhigh w=0.5u l=3.6u b=0
xrbottom2 bottom1 bottom2 vss rhigh w=0.5u l=3.6u b=0
xrbottom3 bottom2 bottom3 vss rhigh w=0.5u l=3.6u b=0
xmdivoff bottom3 pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=1  $ 0.2 % of the lower leg, opens it in power-down

* Keep the divider flat with caps in the same 2 to 3 ratio as the resistors.
* Without them the 50 fF pair input adds a pole near the crossover.
xcfbtop vlofb fb cap_cmim w=14u l=14u                      $ 0.3 pF
xcfbbottom fb vss cap_cmim w=10.4u l=10.4u                 $ 0.16 pF plus the pair input

.ends lo_buffer
