bulrush_array bench: the charge each bottom plate puts on the top plates (extracted array)
* Both top plates are held at 0 V by voltage sources, which read the charge; every bottom plate
* and VSS sit at 0 V through their own sources. One AC run a plate: that plate's source alone
* steps by 1 V (AC 1 at 1 MHz), the others stay, and C(plate -> TOPP) = Im i(Vtp) / (2 pi f),
* likewise for TOPN. A held top plate sees all that a plate couples to it, the MiM unit and the
* extracted route capacitance alike, and nothing else: no attenuation by the top plate's own load.
* A last run steps TOPP itself: its total capacitance, from which the post script takes the
* top-plate load that is no bottom plate (wiring to VSS, the substrate and TOPN).
* Writes array_weights.txt (plate index, side, C to TOPP, C to TOPN in fF); the post script
* benches/array_weights_post.py turns it into group weights against the binary ideal.
.include cir/bulrush_array.sp

Vtp tp 0 dc 0 ac 0
Vtn tn 0 dc 0 ac 0
Vvss vss 0 dc 0 ac 0
Vbp9 bp9 0 dc 0 ac 0
Vbp8 bp8 0 dc 0 ac 0
Vbp7 bp7 0 dc 0 ac 0
Vbp6 bp6 0 dc 0 ac 0
Vbp5 bp5 0 dc 0 ac 0
Vbp4 bp4 0 dc 0 ac 0
Vbp3 bp3 0 dc 0 ac 0
Vbp2 bp2 0 dc 0 ac 0
Vbp1 bp1 0 dc 0 ac 0
Vbp0 bp0 0 dc 0 ac 0
Vbn9 bn9 0 dc 0 ac 0
Vbn8 bn8 0 dc 0 ac 0
Vbn7 bn7 0 dc 0 ac 0
Vbn6 bn6 0 dc 0 ac 0
Vbn5 bn5 0 dc 0 ac 0
Vbn4 bn4 0 dc 0 ac 0
Vbn3 bn3 0 dc 0 ac 0
Vbn2 bn2 0 dc 0 ac 0
Vbn1 bn1 0 dc 0 ac 0
Vbn0 bn0 0 dc 0 ac 0
Xarr tp tn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss
+ bulrush_array

.control
set num_threads=1
set wr_singlescale
echo "# k side(0 = P, 1 = N, 2 = TOPP itself) c_topp_ff c_topn_ff" > array_weights.txt
foreach side 0 1
  foreach k 9 8 7 6 5 4 3 2 1 0
    if $side = 0
      alter vbp$k acmag = 1
    else
      alter vbn$k acmag = 1
    end
    ac lin 1 1meg 1meg
    let cp = imag(i(vtp)) / (2 * pi * 1e6) * 1e15
    let cn = imag(i(vtn)) / (2 * pi * 1e6) * 1e15
    echo "$k $side $&cp $&cn" >> array_weights.txt
    if $side = 0
      alter vbp$k acmag = 0
    else
      alter vbn$k acmag = 0
    end
    destroy all
  end
end
alter @vtp[acmag] = 1
ac lin 1 1meg 1meg
* the source's current flows out of TOPP when TOPP itself is driven: the total is its negative
let cp = -imag(i(vtp)) / (2 * pi * 1e6) * 1e15
let cn = imag(i(vtn)) / (2 * pi * 1e6) * 1e15
echo "0 2 $&cp $&cn" >> array_weights.txt
.endc
.end
