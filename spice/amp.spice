* ----------------------------------------------------------------------------
* amp.spice  OTA with its switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------

.subckt amp vdd vss inp inn outp outn ibias vcmo en enb ph1 ph1b ph2 ph2b preset presetb hold holdb rst

xota  vdd vss inp inn outp outn ibias cmc vbref en enb rst ota
xcmfb vdd vss outp outn vcmo vbref cmc ph1 ph1b ph2 ph2b preset presetb hold holdb cmfb

.ends amp
