* ============================================================================
* ring_counter.sp  Gray lap counters of both rings
* ============================================================================
* Each counter is a chain of dynamic master-slave halvers. A halver clocked by bit i turns its
* slave over on bit i's rise (Gray bit i) and its master on bit i's fall (binary bit i + 1), so
* every lap changes exactly one output. The slow count advances at the slow ring's stage-edges
* 6, 20 and 34 up to the lag sample and clears while lead is low; the fast count runs in cal
* only.
.subckt ring_counter cs fu1 rs cal lx x1 x6 nfa0 nfa1 nfa2 nfa3 nfa4 nca0 nca1 nca2 nca3 nca4 maxf vdd gnd

* ---- slow lap count ---------------------------------------------------------
XMsai1 sakb cs gnd gnd sg13_lv_nmos w=0.4u l=0.13u   ; stage a: bit 0 (its slave node) on the lap clock's rise
XMsai2 sakb cs vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMsam1 sam sax saa1 vdd sg13_lv_pmos w=0.8u l=0.13u
XMsam2 saa1 cs vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMsam3 sam sax saa2 gnd sg13_lv_nmos w=0.4u l=0.13u
XMsam4 saa2 sakb gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMsas1 sas sam saa3 vdd sg13_lv_pmos w=0.8u l=0.13u
XMsas2 saa3 sakb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMsas3 sas sam saa4 gnd sg13_lv_nmos w=0.4u l=0.13u
XMsas4 saa4 cs gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMsax1 sax sas gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMsax2 sax sas vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMsar sas rs gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMsbi1 sbkb sas gnd gnd sg13_lv_nmos w=0.4u l=0.13u   ; stage b: g0 on bit 0's rise, bit 1 on its fall
XMsbi2 sbkb sas vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMsbm1 sbm sbx sba1 vdd sg13_lv_pmos w=0.8u l=0.13u
XMsbm2 sba1 sas vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMsbm3 sbm sbx sba2 gnd sg13_lv_nmos w=0.4u l=0.13u
XMsbm4 sba2 sbkb gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMsbs1 sbs sbm sba3 vdd sg13_lv_pmos w=0.8u l=0.13u
XMsbs2 sba3 sbkb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMsbs3 sbs sbm sba4 gnd sg13_lv_nmos w=0.4u l=0.13u
XMsbs4 sba4 sas gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMsbx1 sbx sbs gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMsbx2 sbx sbs vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMsbr sbs rs gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMsci1 sckb sbm gnd gnd sg13_lv_nmos w=0.4u l=0.13u   ; stage c: g1, bit 2
XMsci2 sckb sbm vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMscm1 scm scx sca1 vdd sg13_lv_pmos w=0.8u l=0.13u
XMscm2 sca1 sbm vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMscm3 scm scx sca2 gnd sg13_lv_nmos w=0.4u l=0.13u
XMscm4 sca2 sckb gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMscs1 scs scm sca3 vdd sg13_lv_pmos w=0.8u l=0.13u
XMscs2 sca3 sckb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMscs3 scs scm sca4 gnd sg13_lv_nmos w=0.4u l=0.13u
XMscs4 sca4 sbm gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMscx1 scx scs gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMscx2 scx scs vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMscr scs rs gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMsdi1 sdkb scm gnd gnd sg13_lv_nmos w=0.4u l=0.13u   ; stage d: g2, bit 3
XMsdi2 sdkb scm vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMsdm1 sdm sdx sda1 vdd sg13_lv_pmos w=0.8u l=0.13u
XMsdm2 sda1 scm vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMsdm3 sdm sdx sda2 gnd sg13_lv_nmos w=0.4u l=0.13u
XMsdm4 sda2 sdkb gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMsds1 sds sdm sda3 vdd sg13_lv_pmos w=0.8u l=0.13u
XMsds2 sda3 sdkb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMsds3 sds sdm sda4 gnd sg13_lv_nmos w=0.4u l=0.13u
XMsds4 sda4 scm gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMsdx1 sdx sds gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMsdx2 sdx sds vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMsdr sds rs gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMsei1 sekb sdm gnd gnd sg13_lv_nmos w=0.4u l=0.13u   ; stage e: g3, bit 4 = g4
XMsei2 sekb sdm vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMsem1 sem sex sea1 vdd sg13_lv_pmos w=0.8u l=0.13u
XMsem2 sea1 sdm vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMsem3 sem sex sea2 gnd sg13_lv_nmos w=0.4u l=0.13u
XMsem4 sea2 sekb gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMses1 ses sem sea3 vdd sg13_lv_pmos w=0.8u l=0.13u
XMses2 sea3 sekb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMses3 ses sem sea4 gnd sg13_lv_nmos w=0.4u l=0.13u
XMses4 sea4 sdm gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMsex1 sex ses gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMsex2 sex ses vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMser ses rs gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMso0n sg0 sbx gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; word bit and lap pin, ~6 fF
XMso0p sg0 sbx vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMso1n sg1 scx gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMso1p sg1 scx vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMso2n sg2 sdx gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMso2p sg2 sdx vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMso3n sg3 sex gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMso3p sg3 sex vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMsg1n sg4b sem gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMsg1p sg4b sem vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMsg2n sg4 sg4b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMsg2p sg4 sg4b vdd vdd sg13_lv_pmos w=1.0u l=0.13u

* ---- slow count out: the pins follow the count only while cs is low in cal ---
* A window that opens half a lap after the count gives every step the same latency, so laps
* timed by the steps are exact while the ripple (1-2 latch delays for Gray bit 0, ~5 for bit 4)
* ends within half a lap. Outside cal the window stays open and the count frozen at the lag
* sample shows at once.
XMsw1 swc cs  yw1 gnd sg13_lv_nmos w=0.5u l=0.13u      ; swc = NAND(cs, cal): gate closed
XMsw2 yw1 cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMsw3 swc cs  vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMsw4 swc cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMsw5 swo swc gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMsw6 swo swc vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMsp0n nfa0 swc sg0 gnd sg13_lv_nmos w=0.5u l=0.13u   ; open when swc is high
XMsp0p nfa0 swo sg0 vdd sg13_lv_pmos w=0.8u l=0.13u
XMsp1n nfa1 swc sg1 gnd sg13_lv_nmos w=0.5u l=0.13u
XMsp1p nfa1 swo sg1 vdd sg13_lv_pmos w=0.8u l=0.13u
XMsp2n nfa2 swc sg2 gnd sg13_lv_nmos w=0.5u l=0.13u
XMsp2p nfa2 swo sg2 vdd sg13_lv_pmos w=0.8u l=0.13u
XMsp3n nfa3 swc sg3 gnd sg13_lv_nmos w=0.5u l=0.13u
XMsp3p nfa3 swo sg3 vdd sg13_lv_pmos w=0.8u l=0.13u
XMsp4n nfa4 swc sg4 gnd sg13_lv_nmos w=0.5u l=0.13u
XMsp4p nfa4 swo sg4 vdd sg13_lv_pmos w=0.8u l=0.13u

* ---- range -----------------------------------------------------------------
* maxf = binary count 3 (bit 0 = sas, bit 1 = sbm), or count 2 with slow stage-edges 29-33
* sampled (x1 high, x6 high) once lag has crossed the line (lx), off in cal. The second term
* ends the conversions the fast ring could not finish in time at slow; P = 29 is past
* +/-1.28 ns at fast. Count 3 needs no lag and ends a conversion without a div edge. Bit 0
* rises one latch after the lap clock, where the Gray bits ripple for ~0.5 ns at slow.
XMmb1 maxb sbm  ym1  gnd sg13_lv_nmos w=0.9u l=0.13u
XMmb2 ym1  sas  gnd  gnd sg13_lv_nmos w=0.9u l=0.13u
XMmb3 ym1  lx   ym2  gnd sg13_lv_nmos w=0.9u l=0.13u
XMmb4 ym2  x1   ym3  gnd sg13_lv_nmos w=0.9u l=0.13u
XMmb5 ym3  x6   gnd  gnd sg13_lv_nmos w=0.9u l=0.13u
XMmb6 maxb sbm  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u
XMmb7 maxb sas  ym4  vdd sg13_lv_pmos w=0.6u l=0.13u
XMmb8 ym4  lx   vdd  vdd sg13_lv_pmos w=0.6u l=0.13u
XMmb9 ym4  x1   vdd  vdd sg13_lv_pmos w=0.6u l=0.13u
XMmb10 ym4 x6   vdd  vdd sg13_lv_pmos w=0.6u l=0.13u
XMmx1 maxf maxb gnd  gnd sg13_lv_nmos w=0.6u l=0.13u
XMmx2 maxf cal  gnd  gnd sg13_lv_nmos w=0.6u l=0.13u
XMmx3 maxf maxb ym5  vdd sg13_lv_pmos w=2.4u l=0.13u    ; the sampler clock, edb and the word bit
XMmx4 ym5  cal  vdd  vdd sg13_lv_pmos w=2.4u l=0.13u

* ---- fast lap count, cal only -------------------------------------------------
XMcf1 cfb fu1 yc  gnd sg13_lv_nmos w=0.6u l=0.13u      ; cf = fu1 . cal: rises once a fast lap
XMcf2 yc  cal gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMcf3 cfb fu1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMcf4 cfb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMcf5 cf  cfb gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMcf6 cf  cfb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMfai1 fakb cf gnd gnd sg13_lv_nmos w=0.4u l=0.13u   ; stage a: bit 0 (its slave node) on the lap clock's rise
XMfai2 fakb cf vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfam1 fam fax faa1 vdd sg13_lv_pmos w=0.8u l=0.13u
XMfam2 faa1 cf vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfam3 fam fax faa2 gnd sg13_lv_nmos w=0.4u l=0.13u
XMfam4 faa2 fakb gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMfas1 fas fam faa3 vdd sg13_lv_pmos w=0.8u l=0.13u
XMfas2 faa3 fakb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfas3 fas fam faa4 gnd sg13_lv_nmos w=0.4u l=0.13u
XMfas4 faa4 cf gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMfax1 fax fas gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMfax2 fax fas vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfbi1 fbkb fas gnd gnd sg13_lv_nmos w=0.4u l=0.13u   ; stage b: g0 on bit 0's rise, bit 1 on its fall
XMfbi2 fbkb fas vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfbm1 fbm fbx fba1 vdd sg13_lv_pmos w=0.8u l=0.13u
XMfbm2 fba1 fas vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfbm3 fbm fbx fba2 gnd sg13_lv_nmos w=0.4u l=0.13u
XMfbm4 fba2 fbkb gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMfbs1 fbs fbm fba3 vdd sg13_lv_pmos w=0.8u l=0.13u
XMfbs2 fba3 fbkb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfbs3 fbs fbm fba4 gnd sg13_lv_nmos w=0.4u l=0.13u
XMfbs4 fba4 fas gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMfbx1 fbx fbs gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMfbx2 fbx fbs vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfci1 fckb fbm gnd gnd sg13_lv_nmos w=0.4u l=0.13u   ; stage c: g1, bit 2
XMfci2 fckb fbm vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfcm1 fcm fcx fca1 vdd sg13_lv_pmos w=0.8u l=0.13u
XMfcm2 fca1 fbm vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfcm3 fcm fcx fca2 gnd sg13_lv_nmos w=0.4u l=0.13u
XMfcm4 fca2 fckb gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMfcs1 fcs fcm fca3 vdd sg13_lv_pmos w=0.8u l=0.13u
XMfcs2 fca3 fckb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfcs3 fcs fcm fca4 gnd sg13_lv_nmos w=0.4u l=0.13u
XMfcs4 fca4 fbm gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMfcx1 fcx fcs gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMfcx2 fcx fcs vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfdi1 fdkb fcm gnd gnd sg13_lv_nmos w=0.4u l=0.13u   ; stage d: g2, bit 3
XMfdi2 fdkb fcm vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfdm1 fdm fdx fda1 vdd sg13_lv_pmos w=0.8u l=0.13u
XMfdm2 fda1 fcm vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfdm3 fdm fdx fda2 gnd sg13_lv_nmos w=0.4u l=0.13u
XMfdm4 fda2 fdkb gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMfds1 fds fdm fda3 vdd sg13_lv_pmos w=0.8u l=0.13u
XMfds2 fda3 fdkb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfds3 fds fdm fda4 gnd sg13_lv_nmos w=0.4u l=0.13u
XMfds4 fda4 fcm gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMfdx1 fdx fds gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMfdx2 fdx fds vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfei1 fekb fdm gnd gnd sg13_lv_nmos w=0.4u l=0.13u   ; stage e: g3, bit 4 = g4
XMfei2 fekb fdm vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfem1 fem fex fea1 vdd sg13_lv_pmos w=0.8u l=0.13u
XMfem2 fea1 fdm vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfem3 fem fex fea2 gnd sg13_lv_nmos w=0.4u l=0.13u
XMfem4 fea2 fekb gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMfes1 fes fem fea3 vdd sg13_lv_pmos w=0.8u l=0.13u
XMfes2 fea3 fekb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfes3 fes fem fea4 gnd sg13_lv_nmos w=0.4u l=0.13u
XMfes4 fea4 fdm gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMfex1 fex fes gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMfex2 fex fes vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMfo0n fg0 fbx gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; word bit and lap pin, ~6 fF
XMfo0p fg0 fbx vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMfo1n fg1 fcx gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMfo1p fg1 fcx vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMfo2n fg2 fdx gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMfo2p fg2 fdx vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMfo3n fg3 fex gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMfo3p fg3 fex vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMfg1n fg4b fem gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMfg1p fg4b fem vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMfg2n fg4 fg4b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMfg2p fg4 fg4b vdd vdd sg13_lv_pmos w=1.0u l=0.13u

* ---- fast count out: the pins follow the count while cf is low (second half-lap) ---
XMfp0n nca0 fakb fg0 gnd sg13_lv_nmos w=0.5u l=0.13u
XMfp0p nca0 cf fg0 vdd sg13_lv_pmos w=0.8u l=0.13u
XMfp1n nca1 fakb fg1 gnd sg13_lv_nmos w=0.5u l=0.13u
XMfp1p nca1 cf fg1 vdd sg13_lv_pmos w=0.8u l=0.13u
XMfp2n nca2 fakb fg2 gnd sg13_lv_nmos w=0.5u l=0.13u
XMfp2p nca2 cf fg2 vdd sg13_lv_pmos w=0.8u l=0.13u
XMfp3n nca3 fakb fg3 gnd sg13_lv_nmos w=0.5u l=0.13u
XMfp3p nca3 cf fg3 vdd sg13_lv_pmos w=0.8u l=0.13u
XMfp4n nca4 fakb fg4 gnd sg13_lv_nmos w=0.5u l=0.13u
XMfp4p nca4 cf fg4 vdd sg13_lv_pmos w=0.8u l=0.13u

* ---- estimated wire loads ----------------------------------------------------
Ccw_sas sas gnd 0.5f
Ccw_fas fas gnd 0.5f
Ccw_nfa0 nfa0 gnd 2f
Ccw_nfa1 nfa1 gnd 2f
Ccw_nfa2 nfa2 gnd 2f
Ccw_nfa3 nfa3 gnd 2f
Ccw_nfa4 nfa4 gnd 2f
Ccw_nca0 nca0 gnd 2f
Ccw_nca1 nca1 gnd 2f
Ccw_nca2 nca2 gnd 2f
Ccw_nca3 nca3 gnd 2f
Ccw_nca4 nca4 gnd 2f
Ccw_maxf maxf gnd 3f
.ends ring_counter
