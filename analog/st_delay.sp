* st_delay: strobe delay line, entry-point coarse chains and fine switched loads
.subckt st_delay IN C0 C1 C2 C3 F0 F1 F2 F3 OUT VDD VSS

* local supply
xrsup VDD vl VSS rppd w=16u l=1.8u b=0  $ 33 ohm, about 30 mV drop
xcsup vl VSS cap_cmim w=129u l=129u  $ 25 pF, 0.8 ns with the rppd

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
xmsa0pa sa0m C2 vl vl sg13_lv_pmos w=0.6u l=0.13u  $ one-hot select, static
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
xmea0pa ea0 IN vl vl sg13_lv_pmos w=2u l=0.13u  $ only the selected entry passes the edge
xmea0pb ea0 sa0 vl vl sg13_lv_pmos w=2u l=0.13u
xmea0na ea0 IN ea0s VSS sg13_lv_nmos w=2u l=0.13u
xmea0nb ea0s sa0 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmea1pa ea1 IN vl vl sg13_lv_pmos w=2u l=0.13u
xmea1pb ea1 sa1 vl vl sg13_lv_pmos w=2u l=0.13u
xmea1na ea1 IN ea1s VSS sg13_lv_nmos w=2u l=0.13u
xmea1nb ea1s sa1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmea2pa ea2 IN vl vl sg13_lv_pmos w=2u l=0.13u
xmea2pb ea2 sa2 vl vl sg13_lv_pmos w=2u l=0.13u
xmea2na ea2 IN ea2s VSS sg13_lv_nmos w=2u l=0.13u
xmea2nb ea2s sa2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmea3pa ea3 IN vl vl sg13_lv_pmos w=2u l=0.13u
xmea3pb ea3 sa3 vl vl sg13_lv_pmos w=2u l=0.13u
xmea3na ea3 IN ea3s VSS sg13_lv_nmos w=2u l=0.13u
xmea3nb ea3s sa3 VSS VSS sg13_lv_nmos w=2u l=0.13u

* chain a, delay cells from the far end
xmna30pa ma3_0 vl vl vl sg13_lv_pmos w=3u l=0.13u  $ cell: nand, inverter, two cap_cmim
xmna30pb ma3_0 ea3 vl vl sg13_lv_pmos w=3u l=0.13u
xmna30na ma3_0 vl na30s VSS sg13_lv_nmos w=2u l=0.13u
xmna30nb na30s ea3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma30 ma3_0 VSS cap_cmim w=1.75u l=1.75u  $ sets the coarse step
xmua30p da3_0 ma3_0 vl vl sg13_lv_pmos w=2.5u l=0.13u
xmua30n da3_0 ma3_0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcda30 da3_0 VSS cap_cmim w=1.75u l=1.75u
xmna31pa ma3_1 da3_0 vl vl sg13_lv_pmos w=3u l=0.13u
xmna31pb ma3_1 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna31na ma3_1 da3_0 na31s VSS sg13_lv_nmos w=2u l=0.13u
xmna31nb na31s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma31 ma3_1 VSS cap_cmim w=1.75u l=1.75u
xmua31p da3_1 ma3_1 vl vl sg13_lv_pmos w=2.5u l=0.13u
xmua31n da3_1 ma3_1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcda31 da3_1 VSS cap_cmim w=1.75u l=1.75u
xmna32pa ma3_2 da3_1 vl vl sg13_lv_pmos w=3u l=0.13u
xmna32pb ma3_2 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna32na ma3_2 da3_1 na32s VSS sg13_lv_nmos w=2u l=0.13u
xmna32nb na32s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma32 ma3_2 VSS cap_cmim w=1.75u l=1.75u
xmua32p da3_2 ma3_2 vl vl sg13_lv_pmos w=2.5u l=0.13u
xmua32n da3_2 ma3_2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcda32 da3_2 VSS cap_cmim w=1.75u l=1.75u
xmna33pa ma3_3 da3_2 vl vl sg13_lv_pmos w=3u l=0.13u
xmna33pb ma3_3 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna33na ma3_3 da3_2 na33s VSS sg13_lv_nmos w=2u l=0.13u
xmna33nb na33s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma33 ma3_3 VSS cap_cmim w=1.75u l=1.75u
xmua33p da3_3 ma3_3 vl vl sg13_lv_pmos w=2.5u l=0.13u
xmua33n da3_3 ma3_3 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcda33 da3_3 VSS cap_cmim w=1.75u l=1.75u
xmna20pa ma2_0 da3_3 vl vl sg13_lv_pmos w=3u l=0.13u
xmna20pb ma2_0 ea2 vl vl sg13_lv_pmos w=3u l=0.13u
xmna20na ma2_0 da3_3 na20s VSS sg13_lv_nmos w=2u l=0.13u
xmna20nb na20s ea2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma20 ma2_0 VSS cap_cmim w=1.75u l=1.75u
xmua20p da2_0 ma2_0 vl vl sg13_lv_pmos w=2.5u l=0.13u
xmua20n da2_0 ma2_0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcda20 da2_0 VSS cap_cmim w=1.75u l=1.75u
xmna21pa ma2_1 da2_0 vl vl sg13_lv_pmos w=3u l=0.13u
xmna21pb ma2_1 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna21na ma2_1 da2_0 na21s VSS sg13_lv_nmos w=2u l=0.13u
xmna21nb na21s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma21 ma2_1 VSS cap_cmim w=1.75u l=1.75u
xmua21p da2_1 ma2_1 vl vl sg13_lv_pmos w=2.5u l=0.13u
xmua21n da2_1 ma2_1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcda21 da2_1 VSS cap_cmim w=1.75u l=1.75u
xmna22pa ma2_2 da2_1 vl vl sg13_lv_pmos w=3u l=0.13u
xmna22pb ma2_2 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna22na ma2_2 da2_1 na22s VSS sg13_lv_nmos w=2u l=0.13u
xmna22nb na22s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma22 ma2_2 VSS cap_cmim w=1.75u l=1.75u
xmua22p da2_2 ma2_2 vl vl sg13_lv_pmos w=2.5u l=0.13u
xmua22n da2_2 ma2_2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcda22 da2_2 VSS cap_cmim w=1.75u l=1.75u
xmna23pa ma2_3 da2_2 vl vl sg13_lv_pmos w=3u l=0.13u
xmna23pb ma2_3 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna23na ma2_3 da2_2 na23s VSS sg13_lv_nmos w=2u l=0.13u
xmna23nb na23s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma23 ma2_3 VSS cap_cmim w=1.75u l=1.75u
xmua23p da2_3 ma2_3 vl vl sg13_lv_pmos w=2.5u l=0.13u
xmua23n da2_3 ma2_3 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcda23 da2_3 VSS cap_cmim w=1.75u l=1.75u
xmna10pa ma1_0 da2_3 vl vl sg13_lv_pmos w=3u l=0.13u
xmna10pb ma1_0 ea1 vl vl sg13_lv_pmos w=3u l=0.13u
xmna10na ma1_0 da2_3 na10s VSS sg13_lv_nmos w=2u l=0.13u
xmna10nb na10s ea1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma10 ma1_0 VSS cap_cmim w=1.75u l=1.75u
xmua10p da1_0 ma1_0 vl vl sg13_lv_pmos w=2.5u l=0.13u
xmua10n da1_0 ma1_0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcda10 da1_0 VSS cap_cmim w=1.75u l=1.75u
xmna11pa ma1_1 da1_0 vl vl sg13_lv_pmos w=3u l=0.13u
xmna11pb ma1_1 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna11na ma1_1 da1_0 na11s VSS sg13_lv_nmos w=2u l=0.13u
xmna11nb na11s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma11 ma1_1 VSS cap_cmim w=1.75u l=1.75u
xmua11p da1_1 ma1_1 vl vl sg13_lv_pmos w=2.5u l=0.13u
xmua11n da1_1 ma1_1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcda11 da1_1 VSS cap_cmim w=1.75u l=1.75u
xmna12pa ma1_2 da1_1 vl vl sg13_lv_pmos w=3u l=0.13u
xmna12pb ma1_2 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna12na ma1_2 da1_1 na12s VSS sg13_lv_nmos w=2u l=0.13u
xmna12nb na12s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma12 ma1_2 VSS cap_cmim w=1.75u l=1.75u
xmua12p da1_2 ma1_2 vl vl sg13_lv_pmos w=2.5u l=0.13u
xmua12n da1_2 ma1_2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcda12 da1_2 VSS cap_cmim w=1.75u l=1.75u
xmna13pa ma1_3 da1_2 vl vl sg13_lv_pmos w=3u l=0.13u
xmna13pb ma1_3 vl vl vl sg13_lv_pmos w=3u l=0.13u
xmna13na ma1_3 da1_2 na13s VSS sg13_lv_nmos w=2u l=0.13u
xmna13nb na13s vl VSS VSS sg13_lv_nmos w=2u l=0.13u
xcma13 ma1_3 VSS cap_cmim w=1.75u l=1.75u
xmua13p da1_3 ma1_3 vl vl sg13_lv_pmos w=2.5u l=0.13u
xmua13n da1_3 ma1_3 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcda13 da1_3 VSS cap_cmim w=1.75u l=1.75u
* chain a, output merge
xmna0pa oa da1_3 vl vl sg13_lv_pmos w=4.4u l=0.13u  $ drives the next chain or the fine loads
xmna0pb oa ea0 vl vl sg13_lv_pmos w=4.4u l=0.13u
xmna0na oa da1_3 na0s VSS sg13_lv_nmos w=3.5u l=0.13u
xmna0nb na0s ea0 VSS VSS sg13_lv_nmos w=3.5u l=0.13u

* chain b, selects and entry gates
xmsb0pa sb0m C0 vl vl sg13_lv_pmos w=0.6u l=0.13u  $ one-hot select, static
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
xmeb0pa eb0 oa vl vl sg13_lv_pmos w=2u l=0.13u  $ only the selected entry passes the edge
xmeb0pb eb0 sb0 vl vl sg13_lv_pmos w=2u l=0.13u
xmeb0na eb0 oa eb0s VSS sg13_lv_nmos w=2u l=0.13u
xmeb0nb eb0s sb0 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmeb1pa eb1 oa vl vl sg13_lv_pmos w=2u l=0.13u
xmeb1pb eb1 sb1 vl vl sg13_lv_pmos w=2u l=0.13u
xmeb1na eb1 oa eb1s VSS sg13_lv_nmos w=2u l=0.13u
xmeb1nb eb1s sb1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmeb2pa eb2 oa vl vl sg13_lv_pmos w=2u l=0.13u
xmeb2pb eb2 sb2 vl vl sg13_lv_pmos w=2u l=0.13u
xmeb2na eb2 oa eb2s VSS sg13_lv_nmos w=2u l=0.13u
xmeb2nb eb2s sb2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmeb3pa eb3 oa vl vl sg13_lv_pmos w=2u l=0.13u
xmeb3pb eb3 sb3 vl vl sg13_lv_pmos w=2u l=0.13u
xmeb3na eb3 oa eb3s VSS sg13_lv_nmos w=2u l=0.13u
xmeb3nb eb3s sb3 VSS VSS sg13_lv_nmos w=2u l=0.13u

* chain b, delay cells from the far end
xmnb30pa mb3_0 vl vl vl sg13_lv_pmos w=3u l=0.13u  $ cell: nand, inverter, two cap_cmim
xmnb30pb mb3_0 eb3 vl vl sg13_lv_pmos w=3u l=0.13u
xmnb30na mb3_0 vl nb30s VSS sg13_lv_nmos w=2u l=0.13u
xmnb30nb nb30s eb3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcmb30 mb3_0 VSS cap_cmim w=1.75u l=1.75u  $ sets the coarse step
xmub30p db3_0 mb3_0 vl vl sg13_lv_pmos w=2.5u l=0.13u
xmub30n db3_0 mb3_0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcdb30 db3_0 VSS cap_cmim w=1.75u l=1.75u
xmnb20pa mb2_0 db3_0 vl vl sg13_lv_pmos w=3u l=0.13u
xmnb20pb mb2_0 eb2 vl vl sg13_lv_pmos w=3u l=0.13u
xmnb20na mb2_0 db3_0 nb20s VSS sg13_lv_nmos w=2u l=0.13u
xmnb20nb nb20s eb2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcmb20 mb2_0 VSS cap_cmim w=1.75u l=1.75u
xmub20p db2_0 mb2_0 vl vl sg13_lv_pmos w=2.5u l=0.13u
xmub20n db2_0 mb2_0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcdb20 db2_0 VSS cap_cmim w=1.75u l=1.75u
xmnb10pa mb1_0 db2_0 vl vl sg13_lv_pmos w=3u l=0.13u
xmnb10pb mb1_0 eb1 vl vl sg13_lv_pmos w=3u l=0.13u
xmnb10na mb1_0 db2_0 nb10s VSS sg13_lv_nmos w=2u l=0.13u
xmnb10nb nb10s eb1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcmb10 mb1_0 VSS cap_cmim w=1.75u l=1.75u
xmub10p db1_0 mb1_0 vl vl sg13_lv_pmos w=2.5u l=0.13u
xmub10n db1_0 mb1_0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcdb10 db1_0 VSS cap_cmim w=1.75u l=1.75u
* chain b, output merge
xmnb0pa ob db1_0 vl vl sg13_lv_pmos w=4.4u l=0.13u  $ drives the next chain or the fine loads
xmnb0pb ob eb0 vl vl sg13_lv_pmos w=4.4u l=0.13u
xmnb0na ob db1_0 nb0s VSS sg13_lv_nmos w=3.5u l=0.13u
xmnb0nb nb0s eb0 VSS VSS sg13_lv_nmos w=3.5u l=0.13u

* fine loads on the output, binary in F
xrf ob OUT VSS rppd w=0.5u l=0.6u b=0  $ keeps the fine step tracking the coarse step over corners
xmfs0 fs0 F0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ width follows the weight
xcfs0 OUT fs0 cap_cmim w=2.1u l=2.1u
xmfs1 fs1 F1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xcfs1 OUT fs1 cap_cmim w=2.99u l=2.99u
xmfs2 fs2 F2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
xcfs2 OUT fs2 cap_cmim w=4.26u l=4.26u
xmfs3 fs3 F3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
xcfs3 OUT fs3 cap_cmim w=6.02u l=6.02u

cwire_out OUT VSS 5f
.ends st_delay
