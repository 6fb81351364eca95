* Chip input as the balun sees it, per side: coupling capacitor into the base bias
.subckt balun_load p n
ccouplep p bp 0.5p
rbasep bp 0 2k
cbasep bp 0 30f
ccouplen n bn 0.5p
rbasen bn 0 2k
cbasen bn 0 30f
.ends balun_load
