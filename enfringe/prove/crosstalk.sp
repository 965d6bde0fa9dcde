crosstalk: @title
* ---------------------------------------------------------------------------
* crosstalk.sp: victim-quiet glitch cases of one bus, network and corner
* ---------------------------------------------------------------------------
* Filled by enfringe/prove/crosstalk.py. Line i runs from near<i> to far<i>
* inside the network; its driver is either a source ramp through a resistor
* (linear drivers) or cells (buf_8 aggressor and inv_1 holder, one joined by a
* switch resistor). A case alters the sources and resistors, so the network and
* the models are read once for every case of the process.

@header
.include "@network"

.option seed=1

* ---------------------------------------------------------------------------
* Drivers and receivers
* ---------------------------------------------------------------------------

@drivers

* ---------------------------------------------------------------------------
* Network
* ---------------------------------------------------------------------------

Xnetwork @ports network

* ---------------------------------------------------------------------------
* Cases
* ---------------------------------------------------------------------------

.control
set num_threads=1
@cases
.endc

.end
