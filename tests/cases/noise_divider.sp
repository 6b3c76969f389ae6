* resistor divider with a 1 MHz pole, .noise with device parts
* ==========================================================================
* noise_divider.sp   known output noise and device shares
* ==========================================================================
* Out sees 750 ohm with 212.2 pF, a pole at 1 MHz. ra's part is sqrt(3)
* times rb's. The second analysis swaps the two values.
vin  in  0   dc 0 ac 1
ra   in  out 1k
rb   out 0   3k
cout out 0   212.2p
.option sparse
.control
set num_threads=1
noise v(out) vin dec 10 1k 100meg 1
setplot previous
set filetype=ascii
write divider.raw
alter ra 3k
alter rb 1k
noise v(out) vin dec 10 1k 100meg 1
setplot previous
write divider_swapped.raw
.endc
.end
