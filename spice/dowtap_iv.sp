* dowtap_iv current-to-voltage stage

.subckt dowtap_iv vdda vssa sump sumn outp outn vsum rng ibamp ibcmi
* sump on inn, so outp = sump + Rf i(sump)
xota vdda vssa sumn sump outp outn vsum ibamp cmf cmf dowtap_ota
xrfp vdda vssa sump outp rng dowtap_rf
xrfn vdda vssa sumn outn rng dowtap_rf
xcmi vdda vssa sump sumn vsum ibcmi cml cml dowtap_cmi
.ends
