* -----------------------------------------------------------------------------
* ta_instance.spice    transconductor line shared by the model decks
* -----------------------------------------------------------------------------

* pins as the macro connects them: gate, bias feedback from CH, FAST, output,
* replicas
xta      rfg      ch       fast     iout     vcm      vpre     vdda     0        ta
