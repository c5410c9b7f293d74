* st_delay: strobe delay line, entry-point coarse chains and fine switched loads
.subckt st_delay IN C0 C1 C2 C3 F0 F1 F2 F3 GATE OUT VDD VSS

* local supply
* The supply is stiff because at code 255 the line moves by about 3 ps/mV at slow, and the
* bleeder's error over corners must not show in the first edges of a read.
xrsup VDD vl VSS rppd w=53u l=1.8u b=0  $ 10 ohm, about 9 mV drop at code 255
xcsup vl VSS cap_cmim w=234u l=234u  $ 82 pF, 0.8 ns with the rppd

* bleeder while the gate is closed
* One leg stands for each part of the line (entries and merges, each chain a segment of four
* cells, each chain b cell) and draws only while its part is in the path. A leg stays on after
* GATE rises until the first edge reaches its part, since the part draws nothing before, so vl
* does not rise while the first edge of a read is still in the line.
xrlbase vl lbase VSS rppd w=0.5u l=12u b=0  $ entries, merges and fine stage
xmlbase lbase bbase VSS VSS sg13_lv_nmos w=2u l=0.13u
xmpbase bbase GATE vl vl sg13_lv_pmos w=0.3u l=0.13u
xmtbase bbase oa VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrla3 vl la3 VSS rppd w=0.5u l=12u b=0  $ four cells, about 135 uA at tt
xmla3 la3 ba3 la3s VSS sg13_lv_nmos w=2u l=0.13u
xmsa3 la3s sa3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmpa3 ba3 GATE vl vl sg13_lv_pmos w=0.3u l=0.13u
xmta3 ba3 ma3_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrla2 vl la2 VSS rppd w=0.5u l=12u b=0
xmla2 la2 ba2 la2s VSS sg13_lv_nmos w=2u l=0.13u
xmsa2 la2s C3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmpa2 ba2 GATE vl vl sg13_lv_pmos w=0.3u l=0.13u
xmta2 ba2 ma2_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrla1 vl la1 VSS rppd w=0.5u l=12u b=0
xmla1 la1 ba1 la1s VSS sg13_lv_nmos w=2u l=0.13u
xmsa1a la1s C2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmsa1b la1s C3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmpa1 ba1 GATE vl vl sg13_lv_pmos w=0.3u l=0.13u
xmta1 ba1 ma1_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrlb3 vl lb3 VSS rppd w=0.5u l=49.7u b=0  $ one cell, about 34 uA at tt
xmlb3 lb3 bb3 lb3s VSS sg13_lv_nmos w=0.5u l=0.13u
xmsb3 lb3s sb3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmpb3 bb3 GATE vl vl sg13_lv_pmos w=0.3u l=0.13u
xmtb3 bb3 mb3_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrlb2 vl lb2 VSS rppd w=0.5u l=49.7u b=0
xmlb2 lb2 bb2 lb2s VSS sg13_lv_nmos w=0.5u l=0.13u
xmsb2 lb2s C1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmpb2 bb2 GATE vl vl sg13_lv_pmos w=0.3u l=0.13u
xmtb2 bb2 mb2_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrlb1 vl lb1 VSS rppd w=0.5u l=49.7u b=0
xmlb1 lb1 bb1 lb1s VSS sg13_lv_nmos w=0.5u l=0.13u
xmsb1a lb1s C0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmsb1b lb1s C1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmpb1 bb1 GATE vl vl sg13_lv_pmos w=0.3u l=0.13u
xmtb1 bb1 mb1_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* select complements
xmsc0p cb0 C0 vl vl sg13_lv_pmos w=0.6u l=0.13u
xmsc0n cb0 C0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsc1p cb1 C1 vl vl sg13_lv_pmos w=0.6u l=0.13u
xmsc1n cb1 C1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsc2p cb2 C2 vl vl sg13_lv_pmos w=0.6u l=0.13u
xmsc2n cb2 C2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsc3p cb3 C3 vl vl sg13_lv_pmos w=0.6u l=0.13u
xmsc3n cb3 C3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* chain a, selects and entry gates
* The edge enters at the selected entry and passes every cell after it, so code 0
* passes no cell. An unselected entry gate holds its output high, so an idle tap
* cannot couple into the path. Chain a steps four cells at a time (C2, C3), chain b
* one cell (C0, C1).
xmsa0pa sa0m C2 vl vl sg13_lv_pmos w=0.6u l=0.13u
xmsa0pb sa0 C3 sa0m vl sg13_lv_pmos w=0.6u l=0.13u
xmsa0na sa0 C2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsa0nb sa0 C3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsa1pa sa1m cb2 vl vl sg13_lv_pmos w=0.6u l=0.13u
xmsa1pb sa1 C3 sa1m vl sg13_lv_pmos w=0.6u l=0.13u
xmsa1na sa1 cb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsa1nb sa1 C3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsa2pa sa2m C2 vl vl sg13_lv_pmos w=0.6u l=0.13u
xmsa2pb sa2 cb3 sa2m vl sg13_lv_pmos w=0.6u l=0.13u
xmsa2na sa2 C2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsa2nb sa2 cb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsa3pa sa3m cb2 vl vl sg13_lv_pmos w=0.6u l=0.13u
xmsa3pb sa3 cb3 sa3m vl sg13_lv_pmos w=0.6u l=0.13u
xmsa3na sa3 cb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsa3nb sa3 cb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmea0pa ea0 IN vl vl sg13_lv_pmos w=2.25u l=0.13u  $ sets the rise-fall balance of the whole strobe path
xmea0pb ea0 sa0 vl vl sg13_lv_pmos w=2.4u l=0.13u
xmea0na ea0 IN ea0s VSS sg13_lv_nmos w=2u l=0.13u
xmea0nb ea0s sa0 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmea1pa ea1 IN vl vl sg13_lv_pmos w=2.25u l=0.13u
xmea1pb ea1 sa1 vl vl sg13_lv_pmos w=2.4u l=0.13u
xmea1na ea1 IN ea1s VSS sg13_lv_nmos w=2u l=0.13u
xmea1nb ea1s sa1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmea2pa ea2 IN vl vl sg13_lv_pmos w=2.25u l=0.13u
xmea2pb ea2 sa2 vl vl sg13_lv_pmos w=2.4u l=0.13u
xmea2na ea2 IN ea2s VSS sg13_lv_nmos w=2u l=0.13u
xmea2nb ea2s sa2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmea3pa ea3 IN vl vl sg13_lv_pmos w=2.25u l=0.13u
xmea3pb ea3 sa3 vl vl sg13_lv_pmos w=2.4u l=0.13u
xmea3na ea3 IN ea3s VSS sg13_lv_nmos w=2u l=0.13u
xmea3nb ea3s sa3 VSS VSS sg13_lv_nmos w=2u l=0.13u

* chain a, delay cells from the far end
* A cell is two equal NAND2 gates with equal cap_cmim loads. Each edge passes one pull-up
* and one pull-down of the same size in every cell, so the rise-fall difference does not
* grow with code.
xmna30pa ma3_0 vl vl vl sg13_lv_pmos w=3u l=0.13u  $ cell: two equal nand2, two cap_cmim
xmna30pb ma3_0 ea3 vl vl sg13_lv_pmos w=3u l=0.13u
xmna30na ma3_0 vl na30s VSS sg13_lv_nmos w=2u l=0.13u
xmna30nb na30s ea3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma30 ma3_0 VSS cap_cmim w=1.75u l=1.75u  $ sets the coarse step
xmua30pa da3_0 ma3_0 vl vl sg13_lv_pmos w=3u l=0.13u
xmua30pb da3_0 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmua30na da3_0 ma3_0 ua30s VSS sg13_lv_nmos w=2u l=0.13u
xmua30nb ua30s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcda30 da3_0 VSS cap_cmim w=1.75u l=1.75u
xmna31pa ma3_1 da3_0 vl vl sg13_lv_pmos w=3u l=0.13u
xmna31pb ma3_1 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna31na ma3_1 da3_0 na31s VSS sg13_lv_nmos w=2u l=0.13u
xmna31nb na31s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma31 ma3_1 VSS cap_cmim w=1.75u l=1.75u
xmua31pa da3_1 ma3_1 vl vl sg13_lv_pmos w=3u l=0.13u
xmua31pb da3_1 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmua31na da3_1 ma3_1 ua31s VSS sg13_lv_nmos w=2u l=0.13u
xmua31nb ua31s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcda31 da3_1 VSS cap_cmim w=1.75u l=1.75u
xmna32pa ma3_2 da3_1 vl vl sg13_lv_pmos w=3u l=0.13u
xmna32pb ma3_2 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna32na ma3_2 da3_1 na32s VSS sg13_lv_nmos w=2u l=0.13u
xmna32nb na32s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma32 ma3_2 VSS cap_cmim w=1.75u l=1.75u
xmua32pa da3_2 ma3_2 vl vl sg13_lv_pmos w=3u l=0.13u
xmua32pb da3_2 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmua32na da3_2 ma3_2 ua32s VSS sg13_lv_nmos w=2u l=0.13u
xmua32nb ua32s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcda32 da3_2 VSS cap_cmim w=1.75u l=1.75u
xmna33pa ma3_3 da3_2 vl vl sg13_lv_pmos w=3u l=0.13u
xmna33pb ma3_3 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna33na ma3_3 da3_2 na33s VSS sg13_lv_nmos w=2u l=0.13u
xmna33nb na33s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma33 ma3_3 VSS cap_cmim w=1.75u l=1.75u
xmua33pa da3_3 ma3_3 vl vl sg13_lv_pmos w=3u l=0.13u
xmua33pb da3_3 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmua33na da3_3 ma3_3 ua33s VSS sg13_lv_nmos w=2u l=0.13u
xmua33nb ua33s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcda33 da3_3 VSS cap_cmim w=1.75u l=1.75u
xmna20pa ma2_0 da3_3 vl vl sg13_lv_pmos w=3u l=0.13u
xmna20pb ma2_0 ea2 vl vl sg13_lv_pmos w=3u l=0.13u
xmna20na ma2_0 da3_3 na20s VSS sg13_lv_nmos w=2u l=0.13u
xmna20nb na20s ea2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma20 ma2_0 VSS cap_cmim w=1.75u l=1.75u
xmua20pa da2_0 ma2_0 vl vl sg13_lv_pmos w=3u l=0.13u
xmua20pb da2_0 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmua20na da2_0 ma2_0 ua20s VSS sg13_lv_nmos w=2u l=0.13u
xmua20nb ua20s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcda20 da2_0 VSS cap_cmim w=1.75u l=1.75u
xmna21pa ma2_1 da2_0 vl vl sg13_lv_pmos w=3u l=0.13u
xmna21pb ma2_1 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna21na ma2_1 da2_0 na21s VSS sg13_lv_nmos w=2u l=0.13u
xmna21nb na21s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma21 ma2_1 VSS cap_cmim w=1.75u l=1.75u
xmua21pa da2_1 ma2_1 vl vl sg13_lv_pmos w=3u l=0.13u
xmua21pb da2_1 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmua21na da2_1 ma2_1 ua21s VSS sg13_lv_nmos w=2u l=0.13u
xmua21nb ua21s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcda21 da2_1 VSS cap_cmim w=1.75u l=1.75u
xmna22pa ma2_2 da2_1 vl vl sg13_lv_pmos w=3u l=0.13u
xmna22pb ma2_2 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna22na ma2_2 da2_1 na22s VSS sg13_lv_nmos w=2u l=0.13u
xmna22nb na22s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma22 ma2_2 VSS cap_cmim w=1.75u l=1.75u
xmua22pa da2_2 ma2_2 vl vl sg13_lv_pmos w=3u l=0.13u
xmua22pb da2_2 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmua22na da2_2 ma2_2 ua22s VSS sg13_lv_nmos w=2u l=0.13u
xmua22nb ua22s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcda22 da2_2 VSS cap_cmim w=1.75u l=1.75u
xmna23pa ma2_3 da2_2 vl vl sg13_lv_pmos w=3u l=0.13u
xmna23pb ma2_3 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna23na ma2_3 da2_2 na23s VSS sg13_lv_nmos w=2u l=0.13u
xmna23nb na23s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma23 ma2_3 VSS cap_cmim w=1.75u l=1.75u
xmua23pa da2_3 ma2_3 vl vl sg13_lv_pmos w=3u l=0.13u
xmua23pb da2_3 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmua23na da2_3 ma2_3 ua23s VSS sg13_lv_nmos w=2u l=0.13u
xmua23nb ua23s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcda23 da2_3 VSS cap_cmim w=1.75u l=1.75u
xmna10pa ma1_0 da2_3 vl vl sg13_lv_pmos w=3u l=0.13u
xmna10pb ma1_0 ea1 vl vl sg13_lv_pmos w=3u l=0.13u
xmna10na ma1_0 da2_3 na10s VSS sg13_lv_nmos w=2u l=0.13u
xmna10nb na10s ea1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma10 ma1_0 VSS cap_cmim w=1.75u l=1.75u
xmua10pa da1_0 ma1_0 vl vl sg13_lv_pmos w=3u l=0.13u
xmua10pb da1_0 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmua10na da1_0 ma1_0 ua10s VSS sg13_lv_nmos w=2u l=0.13u
xmua10nb ua10s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcda10 da1_0 VSS cap_cmim w=1.75u l=1.75u
xmna11pa ma1_1 da1_0 vl vl sg13_lv_pmos w=3u l=0.13u
xmna11pb ma1_1 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna11na ma1_1 da1_0 na11s VSS sg13_lv_nmos w=2u l=0.13u
xmna11nb na11s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma11 ma1_1 VSS cap_cmim w=1.75u l=1.75u
xmua11pa da1_1 ma1_1 vl vl sg13_lv_pmos w=3u l=0.13u
xmua11pb da1_1 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmua11na da1_1 ma1_1 ua11s VSS sg13_lv_nmos w=2u l=0.13u
xmua11nb ua11s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcda11 da1_1 VSS cap_cmim w=1.75u l=1.75u
xmna12pa ma1_2 da1_1 vl vl sg13_lv_pmos w=3u l=0.13u
xmna12pb ma1_2 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna12na ma1_2 da1_1 na12s VSS sg13_lv_nmos w=2u l=0.13u
xmna12nb na12s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma12 ma1_2 VSS cap_cmim w=1.75u l=1.75u
xmua12pa da1_2 ma1_2 vl vl sg13_lv_pmos w=3u l=0.13u
xmua12pb da1_2 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmua12na da1_2 ma1_2 ua12s VSS sg13_lv_nmos w=2u l=0.13u
xmua12nb ua12s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcda12 da1_2 VSS cap_cmim w=1.75u l=1.75u
xmna13pa ma1_3 da1_2 vl vl sg13_lv_pmos w=3u l=0.13u
xmna13pb ma1_3 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna13na ma1_3 da1_2 na13s VSS sg13_lv_nmos w=2u l=0.13u
xmna13nb na13s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma13 ma1_3 VSS cap_cmim w=1.75u l=1.75u
xmua13pa da1_3 ma1_3 vl vl sg13_lv_pmos w=3u l=0.13u
xmua13pb da1_3 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmua13na da1_3 ma1_3 ua13s VSS sg13_lv_nmos w=2u l=0.13u
xmua13nb ua13s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcda13 da1_3 VSS cap_cmim w=1.75u l=1.75u
* chain a, output merge
xmoapa oa da1_3 vl vl sg13_lv_pmos w=4.4u l=0.13u  $ drives the next chain or the fine stage
xmoapb oa ea0 vl vl sg13_lv_pmos w=4.4u l=0.13u
xmoana oa da1_3 oas VSS sg13_lv_nmos w=3.5u l=0.13u
xmoanb oas ea0 VSS VSS sg13_lv_nmos w=3.5u l=0.13u

* chain b, selects and entry gates
xmsb0pa sb0m C0 vl vl sg13_lv_pmos w=0.6u l=0.13u
xmsb0pb sb0 C1 sb0m vl sg13_lv_pmos w=0.6u l=0.13u
xmsb0na sb0 C0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsb0nb sb0 C1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsb1pa sb1m cb0 vl vl sg13_lv_pmos w=0.6u l=0.13u
xmsb1pb sb1 C1 sb1m vl sg13_lv_pmos w=0.6u l=0.13u
xmsb1na sb1 cb0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsb1nb sb1 C1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsb2pa sb2m C0 vl vl sg13_lv_pmos w=0.6u l=0.13u
xmsb2pb sb2 cb1 sb2m vl sg13_lv_pmos w=0.6u l=0.13u
xmsb2na sb2 C0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsb2nb sb2 cb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsb3pa sb3m cb0 vl vl sg13_lv_pmos w=0.6u l=0.13u
xmsb3pb sb3 cb1 sb3m vl sg13_lv_pmos w=0.6u l=0.13u
xmsb3na sb3 cb0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsb3nb sb3 cb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmeb0pa eb0 oa vl vl sg13_lv_pmos w=2.25u l=0.13u
xmeb0pb eb0 sb0 vl vl sg13_lv_pmos w=2.4u l=0.13u
xmeb0na eb0 oa eb0s VSS sg13_lv_nmos w=2u l=0.13u
xmeb0nb eb0s sb0 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmeb1pa eb1 oa vl vl sg13_lv_pmos w=2.25u l=0.13u
xmeb1pb eb1 sb1 vl vl sg13_lv_pmos w=2.4u l=0.13u
xmeb1na eb1 oa eb1s VSS sg13_lv_nmos w=2u l=0.13u
xmeb1nb eb1s sb1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmeb2pa eb2 oa vl vl sg13_lv_pmos w=2.25u l=0.13u
xmeb2pb eb2 sb2 vl vl sg13_lv_pmos w=2.4u l=0.13u
xmeb2na eb2 oa eb2s VSS sg13_lv_nmos w=2u l=0.13u
xmeb2nb eb2s sb2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmeb3pa eb3 oa vl vl sg13_lv_pmos w=2.25u l=0.13u
xmeb3pb eb3 sb3 vl vl sg13_lv_pmos w=2.4u l=0.13u
xmeb3na eb3 oa eb3s VSS sg13_lv_nmos w=2u l=0.13u
xmeb3nb eb3s sb3 VSS VSS sg13_lv_nmos w=2u l=0.13u

* chain b, delay cells from the far end
xmnb30pa mb3_0 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmnb30pb mb3_0 eb3 vl vl sg13_lv_pmos w=3u l=0.13u
xmnb30na mb3_0 vl nb30s VSS sg13_lv_nmos w=2u l=0.13u
xmnb30nb nb30s eb3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcmb30 mb3_0 VSS cap_cmim w=1.75u l=1.75u
xmub30pa db3_0 mb3_0 vl vl sg13_lv_pmos w=3u l=0.13u
xmub30pb db3_0 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmub30na db3_0 mb3_0 ub30s VSS sg13_lv_nmos w=2u l=0.13u
xmub30nb ub30s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcdb30 db3_0 VSS cap_cmim w=1.75u l=1.75u
xmnb20pa mb2_0 db3_0 vl vl sg13_lv_pmos w=3u l=0.13u
xmnb20pb mb2_0 eb2 vl vl sg13_lv_pmos w=3u l=0.13u
xmnb20na mb2_0 db3_0 nb20s VSS sg13_lv_nmos w=2u l=0.13u
xmnb20nb nb20s eb2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcmb20 mb2_0 VSS cap_cmim w=1.75u l=1.75u
xmub20pa db2_0 mb2_0 vl vl sg13_lv_pmos w=3u l=0.13u
xmub20pb db2_0 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmub20na db2_0 mb2_0 ub20s VSS sg13_lv_nmos w=2u l=0.13u
xmub20nb ub20s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcdb20 db2_0 VSS cap_cmim w=1.75u l=1.75u
xmnb10pa mb1_0 db2_0 vl vl sg13_lv_pmos w=3u l=0.13u
xmnb10pb mb1_0 eb1 vl vl sg13_lv_pmos w=3u l=0.13u
xmnb10na mb1_0 db2_0 nb10s VSS sg13_lv_nmos w=2u l=0.13u
xmnb10nb nb10s eb1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcmb10 mb1_0 VSS cap_cmim w=1.75u l=1.75u
xmub10pa db1_0 mb1_0 vl vl sg13_lv_pmos w=3u l=0.13u
xmub10pb db1_0 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmub10na db1_0 mb1_0 ub10s VSS sg13_lv_nmos w=2u l=0.13u
xmub10nb ub10s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcdb10 db1_0 VSS cap_cmim w=1.75u l=1.75u
* chain b, output merge
xmobpa ob db1_0 vl vl sg13_lv_pmos w=4.4u l=0.13u  $ drives the next chain or the fine stage
xmobpb ob eb0 vl vl sg13_lv_pmos w=4.4u l=0.13u
xmobna ob db1_0 obs VSS sg13_lv_nmos w=3.5u l=0.13u
xmobnb obs eb0 VSS VSS sg13_lv_nmos w=3.5u l=0.13u

* fine loads, binary in F
* Each bit has equal cap_cmim on fx and fy, which carry opposite edges through equal rppd and
* equal receivers, so a fine step delays both edges alike. The rppd keeps the fine step
* tracking the coarse step over corners. fy rests high, so the plates of its idle bits are
* held at vl. They would otherwise rest near VSS and be clamped by the switch junction on
* the first falling edge after idle, which slows that edge alone.
xrf1 ob fx VSS rppd w=0.5u l=0.6u b=0
xmfx0 fx0 F0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ width follows the weight
xcfx0 fx fx0 cap_cmim w=1.19u l=1.19u
xmfx1 fx1 F1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcfx1 fx fx1 cap_cmim w=1.67u l=1.67u
xmfx2 fx2 F2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcfx2 fx fx2 cap_cmim w=2.38u l=2.38u
xmfx3 fx3 F3 VSS VSS sg13_lv_nmos w=4u l=0.13u
xcfx3 fx fx3 cap_cmim w=3.37u l=3.37u
xmg1p gy fx vl vl sg13_lv_pmos w=4u l=0.13u  $ receiver of fx, equal to the fy receiver
xmg1n gy fx VSS VSS sg13_lv_nmos w=2u l=0.13u
xrf2 gy fy VSS rppd w=0.5u l=0.6u b=0
xmfy0 fy0 F0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcfy0 fy fy0 cap_cmim w=1.19u l=1.19u
xmky0 fy0 F0 vl vl sg13_lv_pmos w=0.15u l=4u  $ weak keeper, holds an idle plate at vl
xmfy1 fy1 F1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcfy1 fy fy1 cap_cmim w=1.67u l=1.67u
xmky1 fy1 F1 vl vl sg13_lv_pmos w=0.15u l=4u
xmfy2 fy2 F2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcfy2 fy fy2 cap_cmim w=2.38u l=2.38u
xmky2 fy2 F2 vl vl sg13_lv_pmos w=0.15u l=4u
xmfy3 fy3 F3 VSS VSS sg13_lv_nmos w=4u l=0.13u
xcfy3 fy fy3 cap_cmim w=3.37u l=3.37u
xmky3 fy3 F3 vl vl sg13_lv_pmos w=0.15u l=4u
xmg2p OUT fy vl vl sg13_lv_pmos w=4u l=0.13u  $ also drives st_clkbuf
xmg2n OUT fy VSS VSS sg13_lv_nmos w=2u l=0.13u

cwire_out OUT VSS 5f
.ends st_delay
