device noise testbench: every transistor of the strobe path held at the bias of an instant of an edge

* The script that runs this deck appends one copy of a transistor for each
* instant, with its terminals held by sources at the voltages of the reference
* run. Drain currents are summed by current-controlled sources into node
* drains, so each copy's noise reaches the output with unit gain.
.option sparse

vdd vdd 0 {vdd}

* .noise needs an input; nothing is driven by it
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

.control
noise v(drains) vnoise_input dec 1 1e4 1e9 1
setplot noise1
set filetype=ascii
write noise_spectra.raw
.endc

.end
