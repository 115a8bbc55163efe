# cml_mux2 unit deck: output wire loads on the wrong nodes

When the output wire loads moved from the cell into `benches/cml_mux2.sp`, the two 4 fF capacitors landed one node early in the instance's port list, on ckn and outp instead of outp and outn. outn had no wire load and ckn carried one. The capacitors now sit on outp and outn.

Run: `signoff sim CONFIG cml_mux2 --corner typical --schematic`, which gives 51.4 ps from clock to output and no bit errors with the corrected loads.
