* SETTLE closes each OTA input onto its output and leaves every node of the feedback
* network at VCM, so the operating point search starts from there. With SETTLE low the
* LNA has one operating point, but a search from zero can stall in the picoampere nodes
* of the feedback resistors. The names are those of the extracted core.
.nodeset v(xafe.xlna.gp)={vdd/2} v(xafe.xlna.gn)={vdd/2} v(xafe.outp)={vdd/2} v(xafe.outn)={vdd/2}
+ v(xafe.xlna.xloop_rp1)={vdd/2} v(xafe.xlna.xloop_rp2)={vdd/2} v(xafe.xlna.xloop_rp3)={vdd/2} v(xafe.xlna.xloop_rn1)={vdd/2} v(xafe.xlna.xloop_rn2)={vdd/2} v(xafe.xlna.xloop_rn3)={vdd/2}
+ v(xafe.xlna.xloop_xrp1_m)={vdd/2} v(xafe.xlna.xloop_xrp2_m)={vdd/2} v(xafe.xlna.xloop_xrp3_m)={vdd/2} v(xafe.xlna.xloop_xrp4_m)={vdd/2}
+ v(xafe.xlna.xloop_xrn1_m)={vdd/2} v(xafe.xlna.xloop_xrn2_m)={vdd/2} v(xafe.xlna.xloop_xrn3_m)={vdd/2} v(xafe.xlna.xloop_xrn4_m)={vdd/2}
