* kaycapsigma modulator

* Core with every feedback loop brought out
* OAP OAN are the first OTA's drains and V1P V1N its integrating plates; CMFB1 is
* its common-mode sense node and LG1 its load gates. The second integrator has the
* same four pairs (OAP2 ... LG2). The modulator below joins each pair, and the loop
* benches break them.
.subckt modulator_core VDD VSS VREFP VREFN VCM CLK TEST TPOL EXC SNP SNN BS
+ OAP OAN V1P V1N CMFB1 LG1 OAP2 OAN2 V2P V2N CMFB2 LG2
xbias VDD VSS VBN VBP bias
xclock VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clockgen
xsampler VDD VSS VREFP VREFN VCM EXC SNP SNN TEST TPOL BIT BITB P1D P1DB P2D P2DB
+ XP XN DP DN sampler1
xint1 VDD VSS XP XN DP DN V1P V1N VCM VBN VBP P1 P1B P2 P2B OAP OAN CMFB1 LG1 integrator1
xint2 VDD VSS V1P V1N V2P V2N VREFP VREFN VCM VBN VBP BIT BITB P1 P1B P2 P2B
+ P1D P1DB P2D P2DB OAP2 OAN2 CMFB2 LG2 integrator2
xcomp VDD VSS V2P V2N P1 BIT BITB P1DB comparator

* Estimated wire loads of the top-plate route from the sampler to the first
* integrator, about 600 um a side, which no extraction of either cell carries
cwire_xp XP VSS 60f
cwire_xn XN VSS 60f

* Estimated coupling of DP to XP and DN to XN along that route
* The route places the DAC switches at the first integrator's end, so DP and DN
* run beside XP and XN for about 50 um, 2 um apart on metal3 (0.031 fF/um by
* Magic's rules). Each fF moves the TEST densities about 0.0004 toward 0.5 at
* ff_hot, so DP and DN must never run the 600 um beside XP and XN unshielded.
cwire_dp_xp DP XP 1.5f
cwire_dn_xn DN XN 1.5f

* Bit-stream pin driver
* The kit's buf_2 netlist has no junction areas. With them the driver draws at
* most 0.04 % more charge into the tester's 5 pF and switches at most 0.02 ns
* later (benches/bs_driver.spice at tt, ss_cold and ff_hot), so it is kept.
xbs BIT VSS VSS VDD VDD BS sky130_fd_sc_hd__buf_2
.ends

* Modulator with its pins
.subckt modulator VDD VSS VREFP VREFN VCM CLK TEST TPOL EXC SNP SNN BS
xcore VDD VSS VREFP VREFN VCM CLK TEST TPOL EXC SNP SNN BS
+ V1P V1N V1P V1N LG1 LG1 V2P V2N V2P V2N LG2 LG2 modulator_core
.ends
