* ----------------------------------------------------------------------------
* vset.sp   8-bit ratiometric DAC from binary-weighted conductances
* ----------------------------------------------------------------------------
* Each code bit drives its own resistor from vdd or vss, and the resistors
* meet at vset with Rhi from vdd and Rlo to vss. The output is the fraction
* (227.6 + code) / 750 of vdd, so it spans 0.303 to 0.643 of vdd in steps of
* vdd / 750 (0.98 mV at 0.735 V) and holds 0.225 to 0.425 V at every corner.
* The filter code is taken and played back on the same supply, so a
* ratiometric output restores vctrl whatever the supply. A 256-tap string
* would need 256 tap switches and their decoders, about 600 devices that the
* loop's settling run carries at every time step; this block has 55.
*
* Every driver has one fin for each unit of conductance (600 kohm), so Ron is
* the same fraction of every branch, about 1 %, and the binary weights stay
* exact at every corner. The pmos and nmos fractions differ a little, which
* bends the curve smoothly with the code value and cannot make it
* non-monotonic. Rout is 800 ohm.
*
* en low drives every branch to vss, so vset falls to vss and no current flows.

.subckt vset code7 code6 code5 code4 code3 code2 code1 code0 en vset vdd vss

* ---------------------------------------------------------------- enable
Nen1    enb    en     vdd    vdd pmos_rvt  nfin=4   l=20n  $ 4 fins: drives the 232 fins of Nhi1 and Nhi2 in about 40 ps, kit tables 3.1
Nen2    enb    en     vss    vss nmos_rvt  nfin=4   l=20n  $ as Nen1
Nen3    ena    enb    vdd    vdd pmos_rvt  nfin=2   l=20n  $ 2 fins: eight nand inputs, kit tables 3.1
Nen4    ena    enb    vss    vss nmos_rvt  nfin=2   l=20n  $ as Nen3

* ---------------------------------------------------------------- bit gates
* drive k is low while code k and en are both high
Ng7a    gate7  code7  vdd    vdd pmos_rvt  nfin=2   l=20n  $ 2 fins: nand into the 256 fins of bit 7 in about 50 ps, kit tables 3.4
Ng7b    gate7  ena    vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng7c    gate7  code7  mid7   vss nmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng7d    mid7   ena    vss    vss nmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng6a    gate6  code6  vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng6b    gate6  ena    vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng6c    gate6  code6  mid6   vss nmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng6d    mid6   ena    vss    vss nmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng5a    gate5  code5  vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng5b    gate5  ena    vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng5c    gate5  code5  mid5   vss nmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng5d    mid5   ena    vss    vss nmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng4a    gate4  code4  vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng4b    gate4  ena    vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng4c    gate4  code4  mid4   vss nmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng4d    mid4   ena    vss    vss nmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng3a    gate3  code3  vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng3b    gate3  ena    vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng3c    gate3  code3  mid3   vss nmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng3d    mid3   ena    vss    vss nmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng2a    gate2  code2  vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng2b    gate2  ena    vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng2c    gate2  code2  mid2   vss nmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng2d    mid2   ena    vss    vss nmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng1a    gate1  code1  vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng1b    gate1  ena    vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng1c    gate1  code1  mid1   vss nmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng1d    mid1   ena    vss    vss nmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng0a    gate0  code0  vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng0b    gate0  ena    vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng0c    gate0  code0  mid0   vss nmos_rvt  nfin=2   l=20n  $ as Ng7a
Ng0d    mid0   ena    vss    vss nmos_rvt  nfin=2   l=20n  $ as Ng7a

* ---------------------------------------------------------------- drivers
* one fin a unit of conductance: Ron is 5.4 to 7.1 kohm a fin at tt, kit tables 2.1
Nd7p    drive7 gate7  vdd    vdd pmos_slvt nfin=128 l=20n  $ 128 units
Nd7n    drive7 gate7  vss    vss nmos_slvt nfin=128 l=20n  $ 128 units
Nd6p    drive6 gate6  vdd    vdd pmos_slvt nfin=64  l=20n  $ 64 units
Nd6n    drive6 gate6  vss    vss nmos_slvt nfin=64  l=20n  $ 64 units
Nd5p    drive5 gate5  vdd    vdd pmos_slvt nfin=32  l=20n  $ 32 units
Nd5n    drive5 gate5  vss    vss nmos_slvt nfin=32  l=20n  $ 32 units
Nd4p    drive4 gate4  vdd    vdd pmos_slvt nfin=16  l=20n  $ 16 units
Nd4n    drive4 gate4  vss    vss nmos_slvt nfin=16  l=20n  $ 16 units
Nd3p    drive3 gate3  vdd    vdd pmos_slvt nfin=8   l=20n  $ 8 units
Nd3n    drive3 gate3  vss    vss nmos_slvt nfin=8   l=20n  $ 8 units
Nd2p    drive2 gate2  vdd    vdd pmos_slvt nfin=4   l=20n  $ 4 units
Nd2n    drive2 gate2  vss    vss nmos_slvt nfin=4   l=20n  $ 4 units
Nd1p    drive1 gate1  vdd    vdd pmos_slvt nfin=2   l=20n  $ 2 units
Nd1n    drive1 gate1  vss    vss nmos_slvt nfin=2   l=20n  $ 2 units
Nd0p    drive0 gate0  vdd    vdd pmos_slvt nfin=1   l=20n  $ 1 unit
Nd0n    drive0 gate0  vss    vss nmos_slvt nfin=1   l=20n  $ 1 unit

* Rhi and Rlo carry the same Ron fraction as the bits, so the ends do not
* move with the corner's pmos and nmos strength.
Nhi1    drivehi enb   vdd    vdd pmos_slvt nfin=228 l=20n  $ 227.6 units
Nhi2    drivehi enb   vss    vss nmos_rvt  nfin=4   l=20n  $ 4 fins: only pulls Rhi down while en is low
Nlo     drivelo vdd   vss    vss nmos_slvt nfin=267 l=20n  $ 267.4 units, always on

* ---------------------------------------------------------------- conductances
R7      drive7  vset   {4687.5*rscale}
R6      drive6  vset   {9375*rscale}
R5      drive5  vset   {18.75k*rscale}
R4      drive4  vset   {37.5k*rscale}
R3      drive3  vset   {75k*rscale}
R2      drive2  vset   {150k*rscale}
R1      drive1  vset   {300k*rscale}
R0      drive0  vset   {600k*rscale}
Rhi     drivehi vset   {2636.2*rscale}
Rlo     drivelo vset   {2243.8*rscale}

* Cout holds the comparator's kick on vset to about 0.5 mV, and with the
* comparator's input it sets a full-scale settling of 12 ns at ss_hot.
Cout    vset   vss    {1.51p*cscale}

* ---------------------------------------------------------------- wires
Cw_enb     enb     vss {cwire}
Cw_ena     ena     vss {cwire}
Cw_gate7   gate7   vss {cwire}
Cw_gate6   gate6   vss {cwire}
Cw_gate5   gate5   vss {cwire}
Cw_gate4   gate4   vss {cwire}
Cw_gate3   gate3   vss {cwire}
Cw_gate2   gate2   vss {cwire}
Cw_gate1   gate1   vss {cwire}
Cw_gate0   gate0   vss {cwire}
Cw_mid7    mid7    vss {cwire}
Cw_mid6    mid6    vss {cwire}
Cw_mid5    mid5    vss {cwire}
Cw_mid4    mid4    vss {cwire}
Cw_mid3    mid3    vss {cwire}
Cw_mid2    mid2    vss {cwire}
Cw_mid1    mid1    vss {cwire}
Cw_mid0    mid0    vss {cwire}
Cw_drive7  drive7  vss {cwire}
Cw_drive6  drive6  vss {cwire}
Cw_drive5  drive5  vss {cwire}
Cw_drive4  drive4  vss {cwire}
Cw_drive3  drive3  vss {cwire}
Cw_drive2  drive2  vss {cwire}
Cw_drive1  drive1  vss {cwire}
Cw_drive0  drive0  vss {cwire}
Cw_drivehi drivehi vss {cwire}
Cw_drivelo drivelo vss {cwire}

.ends vset
