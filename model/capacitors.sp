Dercol core capacitors: the charge in fF that 1 V on each plate moves to each island net, at the sample's seed
.param drive=1

* CORE UNPOWERED
* Every port sits at 0 V DC, so only the capacitors and the wiring of the drawn core carry the AC charge.
vstp stp 0 dc 0
vstn stn 0 dc 0
vvgp vgp 0 dc 0
vvgn vgn 0 dc 0
vsbp sbp 0 dc 0 ac {drive}
vsbn sbn 0 dc 0 ac 0
vfbp fbp 0 dc 0 ac 0
vfbn fbn 0 dc 0 ac 0
xcore vgp vgn inp inn outp outn fbp fbn stp stn sbp sbn 0 0 0 0 0 0 0 0 0 0 0 core

.control
set num_threads=1
foreach source vsbp vsbn vfbp vfbn
  alter vsbp ac = 0
  alter vsbn ac = 0
  alter vfbp ac = 0
  alter vfbn ac = 0
  alter $source ac = 1
  ac lin 1 1meg 1meg
  foreach port vstp vstn vvgp vvgn
    let charge = 1e15*abs(imag(i($port)))/(2*pi*1e6)
    echo "$source $port = $&charge"
  end
  destroy $curplot
end
.endc
.end
