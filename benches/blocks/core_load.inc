* Loads of the core as in the channel

* references, each through 100 ohm and 100 nF
VREF REF_S 0 0.9
RREF REF_S VREF 100
CREF VREF 0 100n
VREFP REFP_S 0 1.2
RREFP REFP_S VREFP 100
CREFP VREFP 0 100n
VREFN REFN_S 0 0.6
RREFN REFN_S VREFN 100
CREFN VREFN 0 100n

* bias current and mode
* VSPEED's dc value sets the mode for op, ac and tran alike; a bench that steps the mode
* gives VSPEED_STEP a waveform, because alter changes only the dc value of a PWL source.
IBIAS VDD IBIAS 1u
VSPEED SPEED SPEED_STEP {vdd}
VSPEED_STEP SPEED_STEP 0 PWL(0 0)

* controller levels in the track phase of X
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0

* bias, amplifiers and converter
XBIAS IBIAS SPEED IBX IBY IBC IBD VDD 0 bias
XAMPX CX NX NX AX VREF IBX VDD 0 amp16
XAMPY CY NY NY AY VREF IBY VDD 0 amp16
XMUX AX AY HIGH LOW VIN VDD 0 mux2
XDAC VIN TOP VREF VREFP VREFN HIGH HIGH LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW VDD 0 sar_dac
XCOMP TOP VREF LOW COMP VDD 0 comp

* wire estimates
CWAX AX 0 40f
CWAY AY 0 40f
