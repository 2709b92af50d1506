* SETTLE closes each OTA input onto its output and leaves every node of the feedback
* network at VCM, so the operating point search starts from there. With SETTLE low the
* LNA has one operating point, but a search from zero can stall in the picoampere nodes
* of the feedback resistors.
.nodeset v(xafe.xlna.gp)={vdd/2} v(xafe.xlna.gn)={vdd/2} v(xafe.outp)={vdd/2} v(xafe.outn)={vdd/2}
+ v(xafe.xlna.xloop.rp1)={vdd/2} v(xafe.xlna.xloop.rp2)={vdd/2} v(xafe.xlna.xloop.rp3)={vdd/2} v(xafe.xlna.xloop.rn1)={vdd/2} v(xafe.xlna.xloop.rn2)={vdd/2} v(xafe.xlna.xloop.rn3)={vdd/2}
+ v(xafe.xlna.xloop.xrp1.m)={vdd/2} v(xafe.xlna.xloop.xrp2.m)={vdd/2} v(xafe.xlna.xloop.xrp3.m)={vdd/2} v(xafe.xlna.xloop.xrp4.m)={vdd/2}
+ v(xafe.xlna.xloop.xrn1.m)={vdd/2} v(xafe.xlna.xloop.xrn2.m)={vdd/2} v(xafe.xlna.xloop.xrn3.m)={vdd/2} v(xafe.xlna.xloop.xrn4.m)={vdd/2}
