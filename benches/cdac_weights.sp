DAC bit weights and top-plate parasitic
.include ../cells/cdac.spice

* Step one bit line at a time from REFN to REFP and back, 10 ns a slot, in the order of the
* foreach list below. The last slot of each side steps a bench capacitor of known value into
* its top plate, which gives the absolute scale, and a last slot steps one unit alone, whose
* charge gives the units' own capacitance.
.param slot=10n
.param refn=0.05
.param refp=1.05
.param cref=100f

* bit lines of the P side
Vbp9 bp9 0 pulse({refn} {refp} {1*slot} 0.5n 0.5n 4.5n 1)
Vbp8 bp8 0 pulse({refn} {refp} {2*slot} 0.5n 0.5n 4.5n 1)
Vbp7 bp7 0 pulse({refn} {refp} {3*slot} 0.5n 0.5n 4.5n 1)
Vbp6 bp6 0 pulse({refn} {refp} {4*slot} 0.5n 0.5n 4.5n 1)
Vbp5 bp5 0 pulse({refn} {refp} {5*slot} 0.5n 0.5n 4.5n 1)
Vbp4 bp4 0 pulse({refn} {refp} {6*slot} 0.5n 0.5n 4.5n 1)
Vbp3 bp3 0 pulse({refn} {refp} {7*slot} 0.5n 0.5n 4.5n 1)
Vbp2 bp2 0 pulse({refn} {refp} {8*slot} 0.5n 0.5n 4.5n 1)
Vbp1 bp1 0 pulse({refn} {refp} {9*slot} 0.5n 0.5n 4.5n 1)
Vbp0 bp0 0 pulse({refn} {refp} {10*slot} 0.5n 0.5n 4.5n 1)
Vbpt bpt 0 pulse({refn} {refp} {11*slot} 0.5n 0.5n 4.5n 1)
Vrefp_step refp_step 0 pulse({refn} {refp} {12*slot} 0.5n 0.5n 4.5n 1)

* bit lines of the N side
Vbn9 bn9 0 pulse({refn} {refp} {13*slot} 0.5n 0.5n 4.5n 1)
Vbn8 bn8 0 pulse({refn} {refp} {14*slot} 0.5n 0.5n 4.5n 1)
Vbn7 bn7 0 pulse({refn} {refp} {15*slot} 0.5n 0.5n 4.5n 1)
Vbn6 bn6 0 pulse({refn} {refp} {16*slot} 0.5n 0.5n 4.5n 1)
Vbn5 bn5 0 pulse({refn} {refp} {17*slot} 0.5n 0.5n 4.5n 1)
Vbn4 bn4 0 pulse({refn} {refp} {18*slot} 0.5n 0.5n 4.5n 1)
Vbn3 bn3 0 pulse({refn} {refp} {19*slot} 0.5n 0.5n 4.5n 1)
Vbn2 bn2 0 pulse({refn} {refp} {20*slot} 0.5n 0.5n 4.5n 1)
Vbn1 bn1 0 pulse({refn} {refp} {21*slot} 0.5n 0.5n 4.5n 1)
Vbn0 bn0 0 pulse({refn} {refp} {22*slot} 0.5n 0.5n 4.5n 1)
Vbnt bnt 0 pulse({refn} {refp} {23*slot} 0.5n 0.5n 4.5n 1)
Vrefn_step refn_step 0 pulse({refn} {refp} {24*slot} 0.5n 0.5n 4.5n 1)

* one unit alone, its charge read through an ammeter
Vunit_step unit_step 0 pulse({refn} {refp} {25*slot} 0.5n 0.5n 4.5n 1)
Vunit_top unit_top 0 0
Xunit unit_top unit_step cap_cmim w=2u l=2u

* reference capacitors
Cref_p refp_step topp {cref}
Cref_n refn_step topn {cref}

* Float the top plates at VCM through 1 Tohm, so that they hold their charge for seconds
Vvcm vcm 0 0.55
Rfloat_p topp vcm 1T
Rfloat_n topn vcm 1T

Xdac topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt 0 cdac

.control
set num_threads=1
save topp topn unit_step vunit_top#branch
tran 20p 260n 0 50p

* Write both top plates, the lone unit's charge and its step; tools/cdac_weights.py reads
* each step from 0.5 ns before its edge to 4 ns after it
let unit_charge = integ(i(vunit_top))
wrdata cdac_steps.txt v(topp) v(topn) unit_charge v(unit_step)
let slot = 10e-9
let index = 1
let cref = @cref_p[capacitance]
echo "cref $&cref" > cdac_schedule.txt
foreach net bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt refp bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt refn unit
  let before = index*slot - 0.5e-9
  let after = index*slot + 4e-9
  echo "$net $&before $&after" >> cdac_schedule.txt
  let index = index + 1
end
.endc
.end
