* first resonator: both paths of stage 1 of the two-path loop
* path A samples in P1 and integrates in P2, path B the reverse
* each ota output leaves as its own pin (OTA1..) apart from its network (W1..),
* so a probe can break the loop there; the level above joins the two

.subckt resonator1 VDD VSS INP INN VCMI VCM XA1P XA1N XB1P XB1N
+ P1 P1B P2 P2B P1E P2E IA0 IA1 IB0 IB1 CHOPA CHOPAB CHOPB CHOPBB RST RSTB
+ VBP1 VBN1 VBPC VBNC W1AP W1AN W1BP W1BN OTA1AP OTA1AN OTA1BP OTA1BN

* path A

* input sampling, bottom plate opens first
xsampap VDD VSS INP topap P1 P1B sampler
xsampan VDD VSS INN topan P1 P1B sampler
xbotap botap VCMI P1E VSS switch_n
xbotan botan VCMI P1E VSS switch_n

* cs1, two units a side, mim bottom plate on the driven side
xcsap0 botap topap cap_cmim w=7e-6 l=7e-6
xcsap1 botap topap cap_cmim w=7e-6 l=7e-6
xcsan0 botan topan cap_cmim w=7e-6 l=7e-6
xcsan1 botan topan cap_cmim w=7e-6 l=7e-6

* dac charge in the integration phase
xrefap topap XA1P P2 P2B VDD VSS switch_tg
xrefan topan XA1N P2 P2B VDD VSS switch_tg

* chop: straight or crossed into the summing nodes
xchsap botap suman IA0 VSS switch_n
xchsan botan sumap IA0 VSS switch_n
xchxap botap sumap IA1 VSS switch_n
xchxan botan suman IA1 VSS switch_n

* ci1, twelve units a side
xcian00 suman W1AP cap_cmim w=7e-6 l=7e-6
xcian01 suman W1AP cap_cmim w=7e-6 l=7e-6
xcian02 suman W1AP cap_cmim w=7e-6 l=7e-6
xcian03 suman W1AP cap_cmim w=7e-6 l=7e-6
xcian04 suman W1AP cap_cmim w=7e-6 l=7e-6
xcian05 suman W1AP cap_cmim w=7e-6 l=7e-6
xcian06 suman W1AP cap_cmim w=7e-6 l=7e-6
xcian07 suman W1AP cap_cmim w=7e-6 l=7e-6
xcian08 suman W1AP cap_cmim w=7e-6 l=7e-6
xcian09 suman W1AP cap_cmim w=7e-6 l=7e-6
xcian10 suman W1AP cap_cmim w=7e-6 l=7e-6
xcian11 suman W1AP cap_cmim w=7e-6 l=7e-6
xciap00 sumap W1AN cap_cmim w=7e-6 l=7e-6
xciap01 sumap W1AN cap_cmim w=7e-6 l=7e-6
xciap02 sumap W1AN cap_cmim w=7e-6 l=7e-6
xciap03 sumap W1AN cap_cmim w=7e-6 l=7e-6
xciap04 sumap W1AN cap_cmim w=7e-6 l=7e-6
xciap05 sumap W1AN cap_cmim w=7e-6 l=7e-6
xciap06 sumap W1AN cap_cmim w=7e-6 l=7e-6
xciap07 sumap W1AN cap_cmim w=7e-6 l=7e-6
xciap08 sumap W1AN cap_cmim w=7e-6 l=7e-6
xciap09 sumap W1AN cap_cmim w=7e-6 l=7e-6
xciap10 sumap W1AN cap_cmim w=7e-6 l=7e-6
xciap11 sumap W1AN cap_cmim w=7e-6 l=7e-6

* chopper-stabilised ota, its chopper turns in the middle of this path's hold phase
* the cmfb shares its reference charge in the ota's P2 state, so each path gets its own hold phase there
xotaa VDD VSS sumap suman OTA1AP OTA1AN VCM VBP1 VBN1 VBPC VBNC CHOPA CHOPAB P2 P2B P1 P1B RST RSTB ota

* reset holds 0.25 V across ci1, summing nodes at VCMI and outputs at VCM
xrsiap sumap VCMI RST VSS switch_n
xrsian suman VCMI RST VSS switch_n
xrsoap W1AP VCM RST RSTB VDD VSS switch_tg
xrsoan W1AN VCM RST RSTB VDD VSS switch_tg

* path B

* input sampling, bottom plate opens first
xsampbp VDD VSS INP topbp P2 P2B sampler
xsampbn VDD VSS INN topbn P2 P2B sampler
xbotbp botbp VCMI P2E VSS switch_n
xbotbn botbn VCMI P2E VSS switch_n

* cs1, two units a side, mim bottom plate on the driven side
xcsbp0 botbp topbp cap_cmim w=7e-6 l=7e-6
xcsbp1 botbp topbp cap_cmim w=7e-6 l=7e-6
xcsbn0 botbn topbn cap_cmim w=7e-6 l=7e-6
xcsbn1 botbn topbn cap_cmim w=7e-6 l=7e-6

* dac charge in the integration phase
xrefbp topbp XB1P P1 P1B VDD VSS switch_tg
xrefbn topbn XB1N P1 P1B VDD VSS switch_tg

* chop: straight or crossed into the summing nodes
xchsbp botbp sumbn IB0 VSS switch_n
xchsbn botbn sumbp IB0 VSS switch_n
xchxbp botbp sumbp IB1 VSS switch_n
xchxbn botbn sumbn IB1 VSS switch_n

* ci1, twelve units a side
xcibn00 sumbn W1BP cap_cmim w=7e-6 l=7e-6
xcibn01 sumbn W1BP cap_cmim w=7e-6 l=7e-6
xcibn02 sumbn W1BP cap_cmim w=7e-6 l=7e-6
xcibn03 sumbn W1BP cap_cmim w=7e-6 l=7e-6
xcibn04 sumbn W1BP cap_cmim w=7e-6 l=7e-6
xcibn05 sumbn W1BP cap_cmim w=7e-6 l=7e-6
xcibn06 sumbn W1BP cap_cmim w=7e-6 l=7e-6
xcibn07 sumbn W1BP cap_cmim w=7e-6 l=7e-6
xcibn08 sumbn W1BP cap_cmim w=7e-6 l=7e-6
xcibn09 sumbn W1BP cap_cmim w=7e-6 l=7e-6
xcibn10 sumbn W1BP cap_cmim w=7e-6 l=7e-6
xcibn11 sumbn W1BP cap_cmim w=7e-6 l=7e-6
xcibp00 sumbp W1BN cap_cmim w=7e-6 l=7e-6
xcibp01 sumbp W1BN cap_cmim w=7e-6 l=7e-6
xcibp02 sumbp W1BN cap_cmim w=7e-6 l=7e-6
xcibp03 sumbp W1BN cap_cmim w=7e-6 l=7e-6
xcibp04 sumbp W1BN cap_cmim w=7e-6 l=7e-6
xcibp05 sumbp W1BN cap_cmim w=7e-6 l=7e-6
xcibp06 sumbp W1BN cap_cmim w=7e-6 l=7e-6
xcibp07 sumbp W1BN cap_cmim w=7e-6 l=7e-6
xcibp08 sumbp W1BN cap_cmim w=7e-6 l=7e-6
xcibp09 sumbp W1BN cap_cmim w=7e-6 l=7e-6
xcibp10 sumbp W1BN cap_cmim w=7e-6 l=7e-6
xcibp11 sumbp W1BN cap_cmim w=7e-6 l=7e-6

* chopper-stabilised ota, its chopper turns in the middle of this path's hold phase
* the cmfb shares its reference charge in the ota's P2 state, so each path gets its own hold phase there
xotab VDD VSS sumbp sumbn OTA1BP OTA1BN VCM VBP1 VBN1 VBPC VBNC CHOPB CHOPBB P1 P1B P2 P2B RST RSTB ota

* reset holds 0.25 V across ci1, summing nodes at VCMI and outputs at VCM
xrsibp sumbp VCMI RST VSS switch_n
xrsibn sumbn VCMI RST VSS switch_n
xrsobp W1BP VCM RST RSTB VDD VSS switch_tg
xrsobn W1BN VCM RST RSTB VDD VSS switch_tg

.ends resonator1
