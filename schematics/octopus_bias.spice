* ----------------------------------------------------------------------------
* octopus_bias.spice : bias master, one diode-connected NMOS unit
* ----------------------------------------------------------------------------
* Template, filled from sizes/bias.toml into build/schematics/.

.subckt octopus_bias vss vbn

XMB vbn vbn vss vss sky130_fd_pr__nfet_01v8 W={mb.w} L={mb.l} m={mb.fingers}

.ends octopus_bias
