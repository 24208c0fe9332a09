* ----------------------------------------------------------------------------
* vset.sp   64-step resistor-string DAC over 0.20 to 0.45 V
* ----------------------------------------------------------------------------
* The string runs from vdd to vss, so every tap is a fixed fraction of the
* supply: 0.20 V and 0.446 V at 0.7 V, in steps of 3.906 mV. The code is
* taken at standby entry and played back at wake on the same supply, so a
* ratiometric string restores vctrl exactly, and the kit has no reference
* that would hold the window better. The span moves with the supply, to about
* 0.19 to 0.42 V at 0.665 V and 0.21 to 0.47 V at 0.735 V.
*
* Tap 8r+c reaches vset through a column switch onto row bus r and then a
* row switch, so two switches stand in the path. en low turns the header off
* and the string, the buses and vset fall to vss. Cout equals C2, so that
* the comparator's kickback is the same on both of its inputs.

* ---------------------------------------------------------------- helpers
* decoder line: high when all three inputs are high
.subckt vset_decode a b c line lineb vdd vss
Nd1     lineb  a      vdd    vdd pmos_rvt  nfin=2  l=20n  $ 2 fins: static line, speed not needed, kit tables 3.1
Nd2     lineb  b      vdd    vdd pmos_rvt  nfin=2  l=20n  $ as Nd1
Nd3     lineb  c      vdd    vdd pmos_rvt  nfin=2  l=20n  $ as Nd1
Nd4     lineb  a      dab    vss nmos_rvt  nfin=2  l=20n  $ as Nd1
Nd5     dab    b      dbc    vss nmos_rvt  nfin=2  l=20n  $ as Nd1
Nd6     dbc    c      vss    vss nmos_rvt  nfin=2  l=20n  $ as Nd1
Nd7     line   lineb  vdd    vdd pmos_rvt  nfin=4  l=20n  $ 4 fins: drives the nmos gates of its switches, up to 192 fins
Nd8     line   lineb  vss    vss nmos_rvt  nfin=4  l=20n  $ as Nd7
Cw_dab  dab    vss {cwire}
Cw_dbc  dbc    vss {cwire}
.ends vset_decode

* column switch from one tap onto its row bus
.subckt vset_column tap bus on onb vdd vss
Ncn     tap    on     bus    vss nmos_slvt nfin=24 l=20n  $ 24 fins with Ncp: 330 ohm at mid-window, ss_hot, 8 kohm a fin pair
Ncp     tap    onb    bus    vdd pmos_slvt nfin=24 l=20n  $ as Ncn; the pmos carries the top of the window
.ends vset_column

* row switch from one row bus onto vset
.subckt vset_row bus out on onb vdd vss
Nrn     bus    on     out    vss nmos_slvt nfin=48 l=20n  $ 48 fins with Nrp: 165 ohm at mid-window, ss_hot, half the column switch
Nrp     bus    onb    out    vdd pmos_slvt nfin=48 l=20n  $ as Nrn
.ends vset_row

.subckt vset code5 code4 code3 code2 code1 code0 en vset vdd vss

* ---------------------------------------------------------------- code buffers

Nci5p   n5     code5  vdd    vdd pmos_rvt  nfin=2  l=20n  $ 2 fins: drives four decoder inputs, kit tables 3.1
Nci5n   n5     code5  vss    vss nmos_rvt  nfin=2  l=20n  $ as Nci5p
Nct5p   t5     n5     vdd    vdd pmos_rvt  nfin=2  l=20n  $ as Nci5p
Nct5n   t5     n5     vss    vss nmos_rvt  nfin=2  l=20n  $ as Nci5p
Nci4p   n4     code4  vdd    vdd pmos_rvt  nfin=2  l=20n  $ 2 fins: drives four decoder inputs, kit tables 3.1
Nci4n   n4     code4  vss    vss nmos_rvt  nfin=2  l=20n  $ as Nci4p
Nct4p   t4     n4     vdd    vdd pmos_rvt  nfin=2  l=20n  $ as Nci4p
Nct4n   t4     n4     vss    vss nmos_rvt  nfin=2  l=20n  $ as Nci4p
Nci3p   n3     code3  vdd    vdd pmos_rvt  nfin=2  l=20n  $ 2 fins: drives four decoder inputs, kit tables 3.1
Nci3n   n3     code3  vss    vss nmos_rvt  nfin=2  l=20n  $ as Nci3p
Nct3p   t3     n3     vdd    vdd pmos_rvt  nfin=2  l=20n  $ as Nci3p
Nct3n   t3     n3     vss    vss nmos_rvt  nfin=2  l=20n  $ as Nci3p
Nci2p   n2     code2  vdd    vdd pmos_rvt  nfin=2  l=20n  $ 2 fins: drives four decoder inputs, kit tables 3.1
Nci2n   n2     code2  vss    vss nmos_rvt  nfin=2  l=20n  $ as Nci2p
Nct2p   t2     n2     vdd    vdd pmos_rvt  nfin=2  l=20n  $ as Nci2p
Nct2n   t2     n2     vss    vss nmos_rvt  nfin=2  l=20n  $ as Nci2p
Nci1p   n1     code1  vdd    vdd pmos_rvt  nfin=2  l=20n  $ 2 fins: drives four decoder inputs, kit tables 3.1
Nci1n   n1     code1  vss    vss nmos_rvt  nfin=2  l=20n  $ as Nci1p
Nct1p   t1     n1     vdd    vdd pmos_rvt  nfin=2  l=20n  $ as Nci1p
Nct1n   t1     n1     vss    vss nmos_rvt  nfin=2  l=20n  $ as Nci1p
Nci0p   n0     code0  vdd    vdd pmos_rvt  nfin=2  l=20n  $ 2 fins: drives four decoder inputs, kit tables 3.1
Nci0n   n0     code0  vss    vss nmos_rvt  nfin=2  l=20n  $ as Nci0p
Nct0p   t0     n0     vdd    vdd pmos_rvt  nfin=2  l=20n  $ as Nci0p
Nct0n   t0     n0     vss    vss nmos_rvt  nfin=2  l=20n  $ as Nci0p

* ---------------------------------------------------------------- decoders
* rows from code5..code3, columns from code2..code0
Xrow_dec0  n5  n4  n3  row0    rowb0    vdd vss vset_decode
Xrow_dec1  n5  n4  t3  row1    rowb1    vdd vss vset_decode
Xrow_dec2  n5  t4  n3  row2    rowb2    vdd vss vset_decode
Xrow_dec3  n5  t4  t3  row3    rowb3    vdd vss vset_decode
Xrow_dec4  t5  n4  n3  row4    rowb4    vdd vss vset_decode
Xrow_dec5  t5  n4  t3  row5    rowb5    vdd vss vset_decode
Xrow_dec6  t5  t4  n3  row6    rowb6    vdd vss vset_decode
Xrow_dec7  t5  t4  t3  row7    rowb7    vdd vss vset_decode
Xcol_dec0  n2  n1  n0  col0    colb0    vdd vss vset_decode
Xcol_dec1  n2  n1  t0  col1    colb1    vdd vss vset_decode
Xcol_dec2  n2  t1  n0  col2    colb2    vdd vss vset_decode
Xcol_dec3  n2  t1  t0  col3    colb3    vdd vss vset_decode
Xcol_dec4  t2  n1  n0  col4    colb4    vdd vss vset_decode
Xcol_dec5  t2  n1  t0  col5    colb5    vdd vss vset_decode
Xcol_dec6  t2  t1  n0  col6    colb6    vdd vss vset_decode
Xcol_dec7  t2  t1  t0  col7    colb7    vdd vss vset_decode

* ---------------------------------------------------------------- string
* 7 ohm a step carries 558 uA, 3.906 mV a step at 0.7 V. Rtop is 455 ohm less
* the header's 70 ohm at tt, and Rbottom sets tap0 at 0.20 V.
Nen1    enb    en     vdd    vdd pmos_rvt  nfin=4  l=20n  $ 4 fins: drives the header gate, kit tables 3.1
Nen2    enb    en     vss    vss nmos_rvt  nfin=4  l=20n  $ as Nen1
Nhead   top    enb    vdd    vdd pmos_slvt nfin=96 l=20n  $ 96 fins: 70 ohm at tt, 6 % of the string, kit tables 2.1
Rtop    top    tap63  {385.6*rscale}
Rs63    tap63  tap62  {7*rscale}
Rs62    tap62  tap61  {7*rscale}
Rs61    tap61  tap60  {7*rscale}
Rs60    tap60  tap59  {7*rscale}
Rs59    tap59  tap58  {7*rscale}
Rs58    tap58  tap57  {7*rscale}
Rs57    tap57  tap56  {7*rscale}
Rs56    tap56  tap55  {7*rscale}
Rs55    tap55  tap54  {7*rscale}
Rs54    tap54  tap53  {7*rscale}
Rs53    tap53  tap52  {7*rscale}
Rs52    tap52  tap51  {7*rscale}
Rs51    tap51  tap50  {7*rscale}
Rs50    tap50  tap49  {7*rscale}
Rs49    tap49  tap48  {7*rscale}
Rs48    tap48  tap47  {7*rscale}
Rs47    tap47  tap46  {7*rscale}
Rs46    tap46  tap45  {7*rscale}
Rs45    tap45  tap44  {7*rscale}
Rs44    tap44  tap43  {7*rscale}
Rs43    tap43  tap42  {7*rscale}
Rs42    tap42  tap41  {7*rscale}
Rs41    tap41  tap40  {7*rscale}
Rs40    tap40  tap39  {7*rscale}
Rs39    tap39  tap38  {7*rscale}
Rs38    tap38  tap37  {7*rscale}
Rs37    tap37  tap36  {7*rscale}
Rs36    tap36  tap35  {7*rscale}
Rs35    tap35  tap34  {7*rscale}
Rs34    tap34  tap33  {7*rscale}
Rs33    tap33  tap32  {7*rscale}
Rs32    tap32  tap31  {7*rscale}
Rs31    tap31  tap30  {7*rscale}
Rs30    tap30  tap29  {7*rscale}
Rs29    tap29  tap28  {7*rscale}
Rs28    tap28  tap27  {7*rscale}
Rs27    tap27  tap26  {7*rscale}
Rs26    tap26  tap25  {7*rscale}
Rs25    tap25  tap24  {7*rscale}
Rs24    tap24  tap23  {7*rscale}
Rs23    tap23  tap22  {7*rscale}
Rs22    tap22  tap21  {7*rscale}
Rs21    tap21  tap20  {7*rscale}
Rs20    tap20  tap19  {7*rscale}
Rs19    tap19  tap18  {7*rscale}
Rs18    tap18  tap17  {7*rscale}
Rs17    tap17  tap16  {7*rscale}
Rs16    tap16  tap15  {7*rscale}
Rs15    tap15  tap14  {7*rscale}
Rs14    tap14  tap13  {7*rscale}
Rs13    tap13  tap12  {7*rscale}
Rs12    tap12  tap11  {7*rscale}
Rs11    tap11  tap10  {7*rscale}
Rs10    tap10  tap9   {7*rscale}
Rs9     tap9   tap8   {7*rscale}
Rs8     tap8   tap7   {7*rscale}
Rs7     tap7   tap6   {7*rscale}
Rs6     tap6   tap5   {7*rscale}
Rs5     tap5   tap4   {7*rscale}
Rs4     tap4   tap3   {7*rscale}
Rs3     tap3   tap2   {7*rscale}
Rs2     tap2   tap1   {7*rscale}
Rs1     tap1   tap0   {7*rscale}
Rbottom tap0   vss    {358.4*rscale}

* ---------------------------------------------------------------- switches
Xcol0   tap0   bus0 col0 colb0 vdd vss vset_column
Xcol1   tap1   bus0 col1 colb1 vdd vss vset_column
Xcol2   tap2   bus0 col2 colb2 vdd vss vset_column
Xcol3   tap3   bus0 col3 colb3 vdd vss vset_column
Xcol4   tap4   bus0 col4 colb4 vdd vss vset_column
Xcol5   tap5   bus0 col5 colb5 vdd vss vset_column
Xcol6   tap6   bus0 col6 colb6 vdd vss vset_column
Xcol7   tap7   bus0 col7 colb7 vdd vss vset_column
Xcol8   tap8   bus1 col0 colb0 vdd vss vset_column
Xcol9   tap9   bus1 col1 colb1 vdd vss vset_column
Xcol10  tap10  bus1 col2 colb2 vdd vss vset_column
Xcol11  tap11  bus1 col3 colb3 vdd vss vset_column
Xcol12  tap12  bus1 col4 colb4 vdd vss vset_column
Xcol13  tap13  bus1 col5 colb5 vdd vss vset_column
Xcol14  tap14  bus1 col6 colb6 vdd vss vset_column
Xcol15  tap15  bus1 col7 colb7 vdd vss vset_column
Xcol16  tap16  bus2 col0 colb0 vdd vss vset_column
Xcol17  tap17  bus2 col1 colb1 vdd vss vset_column
Xcol18  tap18  bus2 col2 colb2 vdd vss vset_column
Xcol19  tap19  bus2 col3 colb3 vdd vss vset_column
Xcol20  tap20  bus2 col4 colb4 vdd vss vset_column
Xcol21  tap21  bus2 col5 colb5 vdd vss vset_column
Xcol22  tap22  bus2 col6 colb6 vdd vss vset_column
Xcol23  tap23  bus2 col7 colb7 vdd vss vset_column
Xcol24  tap24  bus3 col0 colb0 vdd vss vset_column
Xcol25  tap25  bus3 col1 colb1 vdd vss vset_column
Xcol26  tap26  bus3 col2 colb2 vdd vss vset_column
Xcol27  tap27  bus3 col3 colb3 vdd vss vset_column
Xcol28  tap28  bus3 col4 colb4 vdd vss vset_column
Xcol29  tap29  bus3 col5 colb5 vdd vss vset_column
Xcol30  tap30  bus3 col6 colb6 vdd vss vset_column
Xcol31  tap31  bus3 col7 colb7 vdd vss vset_column
Xcol32  tap32  bus4 col0 colb0 vdd vss vset_column
Xcol33  tap33  bus4 col1 colb1 vdd vss vset_column
Xcol34  tap34  bus4 col2 colb2 vdd vss vset_column
Xcol35  tap35  bus4 col3 colb3 vdd vss vset_column
Xcol36  tap36  bus4 col4 colb4 vdd vss vset_column
Xcol37  tap37  bus4 col5 colb5 vdd vss vset_column
Xcol38  tap38  bus4 col6 colb6 vdd vss vset_column
Xcol39  tap39  bus4 col7 colb7 vdd vss vset_column
Xcol40  tap40  bus5 col0 colb0 vdd vss vset_column
Xcol41  tap41  bus5 col1 colb1 vdd vss vset_column
Xcol42  tap42  bus5 col2 colb2 vdd vss vset_column
Xcol43  tap43  bus5 col3 colb3 vdd vss vset_column
Xcol44  tap44  bus5 col4 colb4 vdd vss vset_column
Xcol45  tap45  bus5 col5 colb5 vdd vss vset_column
Xcol46  tap46  bus5 col6 colb6 vdd vss vset_column
Xcol47  tap47  bus5 col7 colb7 vdd vss vset_column
Xcol48  tap48  bus6 col0 colb0 vdd vss vset_column
Xcol49  tap49  bus6 col1 colb1 vdd vss vset_column
Xcol50  tap50  bus6 col2 colb2 vdd vss vset_column
Xcol51  tap51  bus6 col3 colb3 vdd vss vset_column
Xcol52  tap52  bus6 col4 colb4 vdd vss vset_column
Xcol53  tap53  bus6 col5 colb5 vdd vss vset_column
Xcol54  tap54  bus6 col6 colb6 vdd vss vset_column
Xcol55  tap55  bus6 col7 colb7 vdd vss vset_column
Xcol56  tap56  bus7 col0 colb0 vdd vss vset_column
Xcol57  tap57  bus7 col1 colb1 vdd vss vset_column
Xcol58  tap58  bus7 col2 colb2 vdd vss vset_column
Xcol59  tap59  bus7 col3 colb3 vdd vss vset_column
Xcol60  tap60  bus7 col4 colb4 vdd vss vset_column
Xcol61  tap61  bus7 col5 colb5 vdd vss vset_column
Xcol62  tap62  bus7 col6 colb6 vdd vss vset_column
Xcol63  tap63  bus7 col7 colb7 vdd vss vset_column
Xrow0   bus0  vset   row0 rowb0 vdd vss vset_row
Xrow1   bus1  vset   row1 rowb1 vdd vss vset_row
Xrow2   bus2  vset   row2 rowb2 vdd vss vset_row
Xrow3   bus3  vset   row3 rowb3 vdd vss vset_row
Xrow4   bus4  vset   row4 rowb4 vdd vss vset_row
Xrow5   bus5  vset   row5 rowb5 vdd vss vset_row
Xrow6   bus6  vset   row6 rowb6 vdd vss vset_row
Xrow7   bus7  vset   row7 rowb7 vdd vss vset_row

Cout    vset   vss    {1.51p*cscale}

* ---------------------------------------------------------------- wires
Cw_n0     n0     vss {cwire}
Cw_n1     n1     vss {cwire}
Cw_n2     n2     vss {cwire}
Cw_n3     n3     vss {cwire}
Cw_n4     n4     vss {cwire}
Cw_n5     n5     vss {cwire}
Cw_t0     t0     vss {cwire}
Cw_t1     t1     vss {cwire}
Cw_t2     t2     vss {cwire}
Cw_t3     t3     vss {cwire}
Cw_t4     t4     vss {cwire}
Cw_t5     t5     vss {cwire}
Cw_row0   row0   vss {cwire}
Cw_row1   row1   vss {cwire}
Cw_row2   row2   vss {cwire}
Cw_row3   row3   vss {cwire}
Cw_row4   row4   vss {cwire}
Cw_row5   row5   vss {cwire}
Cw_row6   row6   vss {cwire}
Cw_row7   row7   vss {cwire}
Cw_rowb0  rowb0  vss {cwire}
Cw_rowb1  rowb1  vss {cwire}
Cw_rowb2  rowb2  vss {cwire}
Cw_rowb3  rowb3  vss {cwire}
Cw_rowb4  rowb4  vss {cwire}
Cw_rowb5  rowb5  vss {cwire}
Cw_rowb6  rowb6  vss {cwire}
Cw_rowb7  rowb7  vss {cwire}
Cw_col0   col0   vss {cwire}
Cw_col1   col1   vss {cwire}
Cw_col2   col2   vss {cwire}
Cw_col3   col3   vss {cwire}
Cw_col4   col4   vss {cwire}
Cw_col5   col5   vss {cwire}
Cw_col6   col6   vss {cwire}
Cw_col7   col7   vss {cwire}
Cw_colb0  colb0  vss {cwire}
Cw_colb1  colb1  vss {cwire}
Cw_colb2  colb2  vss {cwire}
Cw_colb3  colb3  vss {cwire}
Cw_colb4  colb4  vss {cwire}
Cw_colb5  colb5  vss {cwire}
Cw_colb6  colb6  vss {cwire}
Cw_colb7  colb7  vss {cwire}
Cw_enb    enb    vss {cwire}
Cw_top    top    vss {cwire}
Cw_tap0   tap0   vss {cwire}
Cw_tap1   tap1   vss {cwire}
Cw_tap2   tap2   vss {cwire}
Cw_tap3   tap3   vss {cwire}
Cw_tap4   tap4   vss {cwire}
Cw_tap5   tap5   vss {cwire}
Cw_tap6   tap6   vss {cwire}
Cw_tap7   tap7   vss {cwire}
Cw_tap8   tap8   vss {cwire}
Cw_tap9   tap9   vss {cwire}
Cw_tap10  tap10  vss {cwire}
Cw_tap11  tap11  vss {cwire}
Cw_tap12  tap12  vss {cwire}
Cw_tap13  tap13  vss {cwire}
Cw_tap14  tap14  vss {cwire}
Cw_tap15  tap15  vss {cwire}
Cw_tap16  tap16  vss {cwire}
Cw_tap17  tap17  vss {cwire}
Cw_tap18  tap18  vss {cwire}
Cw_tap19  tap19  vss {cwire}
Cw_tap20  tap20  vss {cwire}
Cw_tap21  tap21  vss {cwire}
Cw_tap22  tap22  vss {cwire}
Cw_tap23  tap23  vss {cwire}
Cw_tap24  tap24  vss {cwire}
Cw_tap25  tap25  vss {cwire}
Cw_tap26  tap26  vss {cwire}
Cw_tap27  tap27  vss {cwire}
Cw_tap28  tap28  vss {cwire}
Cw_tap29  tap29  vss {cwire}
Cw_tap30  tap30  vss {cwire}
Cw_tap31  tap31  vss {cwire}
Cw_tap32  tap32  vss {cwire}
Cw_tap33  tap33  vss {cwire}
Cw_tap34  tap34  vss {cwire}
Cw_tap35  tap35  vss {cwire}
Cw_tap36  tap36  vss {cwire}
Cw_tap37  tap37  vss {cwire}
Cw_tap38  tap38  vss {cwire}
Cw_tap39  tap39  vss {cwire}
Cw_tap40  tap40  vss {cwire}
Cw_tap41  tap41  vss {cwire}
Cw_tap42  tap42  vss {cwire}
Cw_tap43  tap43  vss {cwire}
Cw_tap44  tap44  vss {cwire}
Cw_tap45  tap45  vss {cwire}
Cw_tap46  tap46  vss {cwire}
Cw_tap47  tap47  vss {cwire}
Cw_tap48  tap48  vss {cwire}
Cw_tap49  tap49  vss {cwire}
Cw_tap50  tap50  vss {cwire}
Cw_tap51  tap51  vss {cwire}
Cw_tap52  tap52  vss {cwire}
Cw_tap53  tap53  vss {cwire}
Cw_tap54  tap54  vss {cwire}
Cw_tap55  tap55  vss {cwire}
Cw_tap56  tap56  vss {cwire}
Cw_tap57  tap57  vss {cwire}
Cw_tap58  tap58  vss {cwire}
Cw_tap59  tap59  vss {cwire}
Cw_tap60  tap60  vss {cwire}
Cw_tap61  tap61  vss {cwire}
Cw_tap62  tap62  vss {cwire}
Cw_tap63  tap63  vss {cwire}
Cw_bus0   bus0   vss {cwire}
Cw_bus1   bus1   vss {cwire}
Cw_bus2   bus2   vss {cwire}
Cw_bus3   bus3   vss {cwire}
Cw_bus4   bus4   vss {cwire}
Cw_bus5   bus5   vss {cwire}
Cw_bus6   bus6   vss {cwire}
Cw_bus7   bus7   vss {cwire}

.ends vset
