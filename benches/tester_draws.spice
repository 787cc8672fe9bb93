* tester_draws: the mismatch drawn for the named devices of the core, printed by the tester's two
* decks (Lipsa, review S3). A deck sets `drawcore` to the core's instance path in a .control block
* above its .include of this file (xcore in tester_twotone, xdut.xcore in tester). One line a
* device: `draw PATH delvto factuo w l`, the instance's drawn threshold shift (V), mobility factor
* and drawn width and length (m), as the kit's mismatch models gave them. lipsa.tester compares
* the two decks' lines sample by sample. The named devices are the signal path (CG pair and its
* diodes, mirror outputs and cascodes, the inverter) and the bias block, by their schematic
* paths below the core, the RFOUT replica (xbias.xmn2r, xbias.xmp2s) and the branches' references
* (xbias.xmn5t, xbias.xmp5t and the diode xbias.xmn2t under them) that the screen reads against;
* no line is a figure ("draw" lines carry no " = ").
.control
foreach d xcg.xmn1a xcg.xmn1b xcg.xmn1c xcg.xmn3a xcg.xmn3b xcg.xmn3c xcg.xmn3d xmir.xmn4a xmir.xmn4b xmir.xmn4c xmir.xmn4d xmir.xmn4e xmir.xmn4f xmir.xmn4g xmir.xmn4h xmir.xmn5 xcs.xmn2a xcs.xmn2b xcs.xmn2c xcs.xmn2d xcs.xmn2e xcs.xmn2f xcs.xmn2g xcs.xmn2h xcs.xmn2i xcs.xmn2j xcs.xmn2k xcs.xmn2l xbias.xmnr xbias.xmnba xbias.xmnbc xbias.xmnbe xbias.xmnbp xbias.xmn1r xbias.xmn3r xbias.xmn5r xbias.xmn2r xbias.xmn5t xbias.xmn2t
  let dr_vt = @n.{$drawcore}.{$d}.nsg13_hv_nmos[delvto]
  let dr_u = @n.{$drawcore}.{$d}.nsg13_hv_nmos[factuo]
  let dr_w = @n.{$drawcore}.{$d}.nsg13_hv_nmos[w]
  let dr_l = @n.{$drawcore}.{$d}.nsg13_hv_nmos[l]
  echo "draw $d $&dr_vt $&dr_u $&dr_w $&dr_l"
end
foreach d xcg.xmp1a xcg.xmp1b xcg.xmp1c xcg.xmp1d xcg.xmp3a xcg.xmp3b xcg.xmp3c xcg.xmp3d xmir.xmp4a xmir.xmp4b xmir.xmp4c xmir.xmp4d xmir.xmp4e xmir.xmp4f xmir.xmp4g xmir.xmp4h xmir.xmp5 xcs.xmp2a xcs.xmp2b xcs.xmp2c xcs.xmp2d xcs.xmp2e xcs.xmp2f xcs.xmp2g xcs.xmp2h xcs.xmp2i xcs.xmp2j xcs.xmp2k xcs.xmp2l xbias.xmpbd xbias.xmpbr xbias.xmpbc xbias.xmp1r xbias.xmp3r xbias.xmp5r xbias.xmp2r xbias.xmp2s xbias.xmp5t
  let dr_vt = @n.{$drawcore}.{$d}.nsg13_hv_pmos[delvto]
  let dr_u = @n.{$drawcore}.{$d}.nsg13_hv_pmos[factuo]
  let dr_w = @n.{$drawcore}.{$d}.nsg13_hv_pmos[w]
  let dr_l = @n.{$drawcore}.{$d}.nsg13_hv_pmos[l]
  echo "draw $d $&dr_vt $&dr_u $&dr_w $&dr_l"
end
.endc
