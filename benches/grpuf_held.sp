* grpuf_sram_x1 read of each stored state against the kit bus holder sg13g2_sighold and 20 fF on Z

xdut RE Z VDD VSS grpuf_sram_x1
xholder Z VDD VSS sg13g2_sighold
vsupply VDD 0 {vdd}
vground VSS 0 0
cload Z 0 20f

* RE rises at 1 ns and Z is judged 10 ns later, one cycle of the block's clock.
vread RE 0 pwl(0 0 1n 0 1.02n {vdd})

* stored state, a at stored*vdd
* Z and the holder start at a's level, which is the level opposite to the one read, so the
* holder fights the read from its start.
.param stored=1
.ic v(xdut.a)={stored*vdd} v(xdut.b)={(1-stored)*vdd} v(Z)={stored*vdd} v(xholder.net1)={(1-stored)*vdd}

* Only a level is judged, so the longest step is 20 ps. With 2 ps the figures agreed to five
* digits at every corner, temperature and supply of the row.
.tran 20p 11.02n

.control
set num_threads=1
set lowest = -1

* The lowest starts at -1 and is taken from the first run, so a loop that never ran leaves a
* negative figure. A run that ends with the pair out of its stored state stops the deck with an
* error.
foreach stored 1 0
  alterparam stored = $stored
  reset
  run
  let last = length(time) - 1
  let vdd_level = v(VDD)[last]
  let a_share = v(xdut.a)[last] / vdd_level
  if abs(a_share - $stored) gt 0.1
    echo Error: the pair left its stored state a=$stored during the read
    quit 1
  end

  * share of the swing that Z has made from a's level towards the level read, the inverse of a
  let z_share = v(Z)[last] / vdd_level
  let swing = abs(z_share - $stored)
  echo held_swing_a{$stored} = $&swing
  let previous = $lowest
  let take = (previous lt 0) + (previous ge 0) * (swing lt previous)
  let smaller = previous + (swing - previous) * take
  set lowest = "$&smaller"
end

echo puf_held_swing_frac = $lowest
.endc
