* habra modulator core: both resonators, comparator, dac, phase generator and bias
* the sequencer sits outside this level and drives RSTI and VALIDI
* benches include resonator1.spice and resonator2.spice ahead of this file

.subckt modulator VDD VSS INP INN VREFP VREFN VCM IBIAS CLK EN MODE RSTI VALIDI BS VALID

* bias and clocks
xbias VDD VSS IBIAS EN MODE VBP1 VBN1 VBP2 VBN2 VBPC VBNC VCMI bias
xphase VDD VSS CLK EN RSTI VALIDI P1 P1B P1E P1EB P2 P2B P2E P2EB SEL SELB
+ CA CAB CB CBB IA0 IA1 IB0 IB1 CKC CKO RST RSTB VALID CHOPA CHOPAB CHOPB CHOPBB phase_generator

* loop
xres1 VDD VSS INP INN VCMI VCM XA1P XA1N XB1P XB1N P1 P1B P2 P2B P1E P2E
+ IA0 IA1 IB0 IB1 CHOPA CHOPAB CHOPB CHOPBB RST RSTB VBP1 VBN1 VBPC VBNC W1AP W1AN W1BP W1BN
+ W1AP W1AN W1BP W1BN resonator1
xres2 VDD VSS W1AP W1AN W1BP W1BN VCMI VCM XA2P XA2N XB2P XB2N P1 P1B P2 P2B P1E P2E
+ RST RSTB VBP2 VBN2 VBPC VBNC W2AP W2AN W2BP W2BN resonator2
xcomp VDD VSS W2AP W2AN W2BP W2BN SEL SELB CKC Q QB comparator
xdac VDD VSS VREFP VREFN Q QB SEL SELB CA CAB CB CBB CKO
+ XA1P XA1N XA2P XA2N XB1P XB1N XB2P XB2N BS dac

* reference decoupling, about 10 pF on each reference pin
xdrp1 VREFP VSS cap_cmim w=40e-6 l=40e-6
xdrp2 VREFP VSS cap_cmim w=40e-6 l=40e-6
xdrp3 VREFP VSS cap_cmim w=40e-6 l=40e-6
xdrp4 VREFP VSS cap_cmim w=40e-6 l=40e-6
xdrn1 VREFN VSS cap_cmim w=40e-6 l=40e-6
xdrn2 VREFN VSS cap_cmim w=40e-6 l=40e-6
xdrn3 VREFN VSS cap_cmim w=40e-6 l=40e-6
xdrn4 VREFN VSS cap_cmim w=40e-6 l=40e-6
xdcm1 VCM VSS cap_cmim w=40e-6 l=40e-6
xdcm2 VCM VSS cap_cmim w=40e-6 l=40e-6
xdcm3 VCM VSS cap_cmim w=40e-6 l=40e-6
xdcm4 VCM VSS cap_cmim w=40e-6 l=40e-6

* wire loads of the clock, dac and reference nets
xwp1 P1 VSS cparasitic c=80f
xwp1b P1B VSS cparasitic c=80f
xwp2 P2 VSS cparasitic c=80f
xwp2b P2B VSS cparasitic c=80f
xwp1e P1E VSS cparasitic c=50f
xwp2e P2E VSS cparasitic c=50f
xwia0 IA0 VSS cparasitic c=20f
xwia1 IA1 VSS cparasitic c=20f
xwib0 IB0 VSS cparasitic c=20f
xwib1 IB1 VSS cparasitic c=20f
xwca CA VSS cparasitic c=30f
xwcab CAB VSS cparasitic c=30f
xwcb CB VSS cparasitic c=30f
xwcbb CBB VSS cparasitic c=30f
xwcha CHOPA VSS cparasitic c=30f
xwchab CHOPAB VSS cparasitic c=30f
xwchb CHOPB VSS cparasitic c=30f
xwchbb CHOPBB VSS cparasitic c=30f
xwrst RST VSS cparasitic c=80f
xwrstb RSTB VSS cparasitic c=60f
xwxa1p XA1P VSS cparasitic c=20f
xwxa1n XA1N VSS cparasitic c=20f
xwxa2p XA2P VSS cparasitic c=20f
xwxa2n XA2N VSS cparasitic c=20f
xwxb1p XB1P VSS cparasitic c=20f
xwxb1n XB1N VSS cparasitic c=20f
xwxb2p XB2P VSS cparasitic c=20f
xwxb2n XB2N VSS cparasitic c=20f
xwq Q VSS cparasitic c=15f
xwqb QB VSS cparasitic c=15f
xwvrp VREFP VSS cparasitic c=60f
xwvrn VREFN VSS cparasitic c=60f
xwvcm VCM VSS cparasitic c=60f
xwbs BS VSS cparasitic c=20f
.ends modulator
