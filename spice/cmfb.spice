* ----------------------------------------------------------------------------
* cmfb.spice  switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------

.subckt cmfb vdd vss outp outn vcmo vbref cmc ph1 ph1b ph2 ph2b preset presetb hold holdb

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------

* sense, two units a side
xsensep1  sensectlp          senseoutp          sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsensep2  sensectlp          senseoutp          sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsensen1  sensectln          senseoutn          sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsensen2  sensectln          senseoutn          sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* refresh, one unit a side
xrefreshp refreshctlp        refreshoutp        sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xrefreshn refreshctln        refreshoutn        sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* ----------------------------------------------------------------------------
* Switches, positive side
* ----------------------------------------------------------------------------

* Small lvt transmission gates serve the output-side plates near vcmo.
* Plain nfet_01v8 serves cmc and vbref, which stay below 1 V at every corner.

* sense plates to the loop, closed unless hold or preset
xsopn1    outp               holdb    senseoutp_n        vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsopn2    senseoutp_n        presetb  senseoutp          vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsopp1    outp               hold     senseoutp_p        vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsopp2    senseoutp_p        preset   senseoutp          vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xscpn1    sensectlp          holdb    sensectlp_n        vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xscpn2    sensectlp_n        presetb  cmc                vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* sense plates to the references in preset
xpopn     senseoutp          preset   vcmo               vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpopp     senseoutp          presetb  vcmo               vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpcpn     sensectlp          preset   vbref              vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* refresh plates to the references in ph1 or preset
xropn1    refreshoutp        ph1      vcmo               vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xropp1    refreshoutp        ph1b     vcmo               vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xropn2    refreshoutp        preset   vcmo               vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xropp2    refreshoutp        presetb  vcmo               vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrcpn1    refreshctlp        ph1      vbref              vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrcpn2    refreshctlp        preset   vbref              vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* refresh plates to the loop in ph2, unless hold or preset
xlopn1    refreshoutp        ph2      refreshoutp_n1     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlopn2    refreshoutp_n1     holdb    refreshoutp_n2     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlopn3    refreshoutp_n2     presetb  outp               vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlopp1    refreshoutp        ph2b     refreshoutp_p1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlopp2    refreshoutp_p1     hold     refreshoutp_p2     vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlopp3    refreshoutp_p2     preset   outp               vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlcpn1    refreshctlp        ph2      refreshctlp_n1     vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlcpn2    refreshctlp_n1     holdb    refreshctlp_n2     vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlcpn3    refreshctlp_n2     presetb  cmc                vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ----------------------------------------------------------------------------
* Switches, negative side
* ----------------------------------------------------------------------------

* sense plates to the loop, closed unless hold or preset
xsonn1    outn               holdb    senseoutn_n        vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsonn2    senseoutn_n        presetb  senseoutn          vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsonp1    outn               hold     senseoutn_p        vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xsonp2    senseoutn_p        preset   senseoutn          vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xscnn1    sensectln          holdb    sensectln_n        vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xscnn2    sensectln_n        presetb  cmc                vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* sense plates to the references in preset
xponn     senseoutn          preset   vcmo               vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xponp     senseoutn          presetb  vcmo               vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpcnn     sensectln          preset   vbref              vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* refresh plates to the references in ph1 or preset
xronn1    refreshoutn        ph1      vcmo               vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xronp1    refreshoutn        ph1b     vcmo               vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xronn2    refreshoutn        preset   vcmo               vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xronp2    refreshoutn        presetb  vcmo               vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrcnn1    refreshctln        ph1      vbref              vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrcnn2    refreshctln        preset   vbref              vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* refresh plates to the loop in ph2, unless hold or preset
xlonn1    refreshoutn        ph2      refreshoutn_n1     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlonn2    refreshoutn_n1     holdb    refreshoutn_n2     vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlonn3    refreshoutn_n2     presetb  outn               vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlonp1    refreshoutn        ph2b     refreshoutn_p1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlonp2    refreshoutn_p1     hold     refreshoutn_p2     vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlonp3    refreshoutn_p2     preset   outn               vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlcnn1    refreshctln        ph2      refreshctln_n1     vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlcnn2    refreshctln_n1     holdb    refreshctln_n2     vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xlcnn3    refreshctln_n2     presetb  cmc                vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ----------------------------------------------------------------------------
* Control node
* ----------------------------------------------------------------------------

* cmc to vbref in preset
xpcm      cmc                preset   vbref              vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

.ends cmfb
