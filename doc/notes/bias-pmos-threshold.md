# Bias pass device starved with standard PMOS

The first bias cell used pfet_01v8 for the pass device and its mirrors. At the typical corner the OTA output sank to 0.55 V, vr settled at 1.06 V instead of 1.2 V, and every current came out about 11 % low. The standard SKY130 PMOS has a threshold near 1 V, so a 2 um by 1 um device needs about 1.25 V of Vsg for 5 uA, which the NMOS-input OTA cannot reach. The pass device, the mirrors and the OTA load are now pfet_01v8_lvt, which carries the same current at about 0.75 V of Vsg and leaves 0.5 V of Vsd at 1.71 V.
