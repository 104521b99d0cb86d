* ==============================================================================
* settling_channel.spice  ideal stand-in channel for the settling bench
* ==============================================================================
* Needs the parameters tau, slowest, power and sampled from the test. A
* capacitor is charged to sampled in p1 (CLK high) and dumped through a
* resistor into an ideal integrator in p2, so each p2 of length T gives the
* fraction 1 - exp(-T / tau_sensor) of its full step, where tau_sensor is tau
* at the sensor slowest and scales with (csensor / slowest) ^ power. Whatever
* p2 leaves on the capacitor is lost in the next p1, so every step stands
* alone.

.subckt channel SENSE SHIELD VSHIELD VCM CLK RESET_LV
+ OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 BIT_LV VDDA VDDL VSS

* ------------------------------------------------------------------ sampling
Vsampled level VSS {sampled}
Ssample  level TOP CLK VSS sample_switch
Cs       TOP   VSS 1p
Sdump    TOP   DUMP VSS CLK dump_switch
Rdump    DUMP  SUM {tau / 1p * pow(csensor / slowest, power)}

* ------------------------------------------------------------------ integrator
Cint     SUM   OUT1P 4p
Eamp     OUT1P VSS VSS SUM 1e5
Eneg     OUT1N VSS VSS OUT1P 1

.model sample_switch sw vt=0.6 vh=0.05 ron=1 roff=1e12
.model dump_switch   sw vt=-0.6 vh=0.05 ron=1 roff=1e12
.ends channel
