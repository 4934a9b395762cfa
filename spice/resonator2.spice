* second resonator: both paths of stage 2, no chopping
* cs2 samples the first integrator while it holds, cd2 carries the dac charge

.subckt resonator2 VDD VSS W1AP W1AN W1BP W1BN VCMI VCM XA2P XA2N XB2P XB2N
+ P1 P1B P2 P2B P1E P2E RST RSTB VBP2 VBN2 VBPC VBNC W2AP W2AN W2BP W2BN

* path A

* cs2 top plate: first integrator while sampling, vcm while integrating
xs2iap W1AP topap P1 P1B VDD VSS switch_tg
xs2ian W1AN topan P1 P1B VDD VSS switch_tg
xs2cap topap VCM P2 P2B VDD VSS switch_tg
xs2can topan VCM P2 P2B VDD VSS switch_tg

* cd2 top plate: vcm while sampling, dac node while integrating
xd2cap dacap VCM P1 P1B VDD VSS switch_tg
xd2can dacan VCM P1 P1B VDD VSS switch_tg
xd2rap dacap XA2P P2 P2B VDD VSS switch_tg
xd2ran dacan XA2N P2 P2B VDD VSS switch_tg

* shared bottom plate: vcmi while sampling, summing node while integrating
xbotap botap VCMI P1E VSS switch_n
xbotan botan VCMI P1E VSS switch_n
xintap botap suman P2 VSS switch_n
xintan botan sumap P2 VSS switch_n

* cs2 three units and cd2 one unit a side, mim bottom plate on the driven side
xcsap0 botap topap cap_cmim w=7e-6 l=7e-6
xcsap1 botap topap cap_cmim w=7e-6 l=7e-6
xcsap2 botap topap cap_cmim w=7e-6 l=7e-6
xcdap botap dacap cap_cmim w=7e-6 l=7e-6
xcsan0 botan topan cap_cmim w=7e-6 l=7e-6
xcsan1 botan topan cap_cmim w=7e-6 l=7e-6
xcsan2 botan topan cap_cmim w=7e-6 l=7e-6
xcdan botan dacan cap_cmim w=7e-6 l=7e-6

* ci2, eight units a side
xcian0 suman W2AP cap_cmim w=7e-6 l=7e-6
xcian1 suman W2AP cap_cmim w=7e-6 l=7e-6
xcian2 suman W2AP cap_cmim w=7e-6 l=7e-6
xcian3 suman W2AP cap_cmim w=7e-6 l=7e-6
xcian4 suman W2AP cap_cmim w=7e-6 l=7e-6
xcian5 suman W2AP cap_cmim w=7e-6 l=7e-6
xcian6 suman W2AP cap_cmim w=7e-6 l=7e-6
xcian7 suman W2AP cap_cmim w=7e-6 l=7e-6
xciap0 sumap W2AN cap_cmim w=7e-6 l=7e-6
xciap1 sumap W2AN cap_cmim w=7e-6 l=7e-6
xciap2 sumap W2AN cap_cmim w=7e-6 l=7e-6
xciap3 sumap W2AN cap_cmim w=7e-6 l=7e-6
xciap4 sumap W2AN cap_cmim w=7e-6 l=7e-6
xciap5 sumap W2AN cap_cmim w=7e-6 l=7e-6
xciap6 sumap W2AN cap_cmim w=7e-6 l=7e-6
xciap7 sumap W2AN cap_cmim w=7e-6 l=7e-6

* ota with its chopper held still
* the cmfb shares its reference charge in the ota's P2 state, so each path gets its own hold phase there
xotaa VDD VSS sumap suman W2AP W2AN VCM VBP2 VBN2 VBPC VBNC VSS VDD P2 P2B P1 P1B RST RSTB ota

* reset holds 0.25 V across ci2, summing nodes at VCMI and outputs at VCM
xrsiap sumap VCMI RST VSS switch_n
xrsian suman VCMI RST VSS switch_n
xrsoap W2AP VCM RST RSTB VDD VSS switch_tg
xrsoan W2AN VCM RST RSTB VDD VSS switch_tg

* wire loads
xwtap topap VSS cparasitic c=8f
xwdap dacap VSS cparasitic c=4f
xwbap botap VSS cparasitic c=6f
xwsap sumap VSS cparasitic c=10f
xwtan topan VSS cparasitic c=8f
xwdan dacan VSS cparasitic c=4f
xwban botan VSS cparasitic c=6f
xwsan suman VSS cparasitic c=10f
xwoap W2AP VSS cparasitic c=30f
xwoan W2AN VSS cparasitic c=30f

* path B

* cs2 top plate: first integrator while sampling, vcm while integrating
xs2ibp W1BP topbp P2 P2B VDD VSS switch_tg
xs2ibn W1BN topbn P2 P2B VDD VSS switch_tg
xs2cbp topbp VCM P1 P1B VDD VSS switch_tg
xs2cbn topbn VCM P1 P1B VDD VSS switch_tg

* cd2 top plate: vcm while sampling, dac node while integrating
xd2cbp dacbp VCM P2 P2B VDD VSS switch_tg
xd2cbn dacbn VCM P2 P2B VDD VSS switch_tg
xd2rbp dacbp XB2P P1 P1B VDD VSS switch_tg
xd2rbn dacbn XB2N P1 P1B VDD VSS switch_tg

* shared bottom plate: vcmi while sampling, summing node while integrating
xbotbp botbp VCMI P2E VSS switch_n
xbotbn botbn VCMI P2E VSS switch_n
xintbp botbp sumbn P1 VSS switch_n
xintbn botbn sumbp P1 VSS switch_n

* cs2 three units and cd2 one unit a side, mim bottom plate on the driven side
xcsbp0 botbp topbp cap_cmim w=7e-6 l=7e-6
xcsbp1 botbp topbp cap_cmim w=7e-6 l=7e-6
xcsbp2 botbp topbp cap_cmim w=7e-6 l=7e-6
xcdbp botbp dacbp cap_cmim w=7e-6 l=7e-6
xcsbn0 botbn topbn cap_cmim w=7e-6 l=7e-6
xcsbn1 botbn topbn cap_cmim w=7e-6 l=7e-6
xcsbn2 botbn topbn cap_cmim w=7e-6 l=7e-6
xcdbn botbn dacbn cap_cmim w=7e-6 l=7e-6

* ci2, eight units a side
xcibn0 sumbn W2BP cap_cmim w=7e-6 l=7e-6
xcibn1 sumbn W2BP cap_cmim w=7e-6 l=7e-6
xcibn2 sumbn W2BP cap_cmim w=7e-6 l=7e-6
xcibn3 sumbn W2BP cap_cmim w=7e-6 l=7e-6
xcibn4 sumbn W2BP cap_cmim w=7e-6 l=7e-6
xcibn5 sumbn W2BP cap_cmim w=7e-6 l=7e-6
xcibn6 sumbn W2BP cap_cmim w=7e-6 l=7e-6
xcibn7 sumbn W2BP cap_cmim w=7e-6 l=7e-6
xcibp0 sumbp W2BN cap_cmim w=7e-6 l=7e-6
xcibp1 sumbp W2BN cap_cmim w=7e-6 l=7e-6
xcibp2 sumbp W2BN cap_cmim w=7e-6 l=7e-6
xcibp3 sumbp W2BN cap_cmim w=7e-6 l=7e-6
xcibp4 sumbp W2BN cap_cmim w=7e-6 l=7e-6
xcibp5 sumbp W2BN cap_cmim w=7e-6 l=7e-6
xcibp6 sumbp W2BN cap_cmim w=7e-6 l=7e-6
xcibp7 sumbp W2BN cap_cmim w=7e-6 l=7e-6

* ota with its chopper held still
* the cmfb shares its reference charge in the ota's P2 state, so each path gets its own hold phase there
xotab VDD VSS sumbp sumbn W2BP W2BN VCM VBP2 VBN2 VBPC VBNC VSS VDD P1 P1B P2 P2B RST RSTB ota

* reset holds 0.25 V across ci2, summing nodes at VCMI and outputs at VCM
xrsibp sumbp VCMI RST VSS switch_n
xrsibn sumbn VCMI RST VSS switch_n
xrsobp W2BP VCM RST RSTB VDD VSS switch_tg
xrsobn W2BN VCM RST RSTB VDD VSS switch_tg

* wire loads
xwtbp topbp VSS cparasitic c=8f
xwdbp dacbp VSS cparasitic c=4f
xwbbp botbp VSS cparasitic c=6f
xwsbp sumbp VSS cparasitic c=10f
xwtbn topbn VSS cparasitic c=8f
xwdbn dacbn VSS cparasitic c=4f
xwbbn botbn VSS cparasitic c=6f
xwsbn sumbn VSS cparasitic c=10f
xwobp W2BP VSS cparasitic c=30f
xwobn W2BN VSS cparasitic c=30f
.ends resonator2
