# tx_driver: pad edge at the crossed corners

The pad edge is set mostly by the tap ladders of the driver, whose rppd sections and MIM capacitors stagger the
four groups. Each tap also carries NMOS and PMOS capacitors that hold more charge where thresholds are low, which
lengthens the ladder with fast devices. At the locked corners the two effects cancel, because bcs passives come
with ff devices and wcs passives with ss devices. At the crossings they add, and the edge ran from 143.9 ps
(slow_bcs) to 203.8 ps (fast_wcs), against 150 to 200 ps.

The share of each cause was taken at the fast corner by changing one thing at a time, with `benches/tx_predrv.sp`
(schematic) through a scratch runner with the kit header of each case.

| Case at the fast corner | Codes pu, pd | pad_edge_min_ps | pad_edge_max_ps |
|---|---|---|---|
| fast as locked (res and cap bcs) | 22, 24 | 158.8 | 173.6 |
| fast with the fast_wcs codes | 32, 38 | 155.6 | 168.9 |
| fast with res wcs | 22, 24 | 182.5 | 201.1 |
| fast with cap wcs | 22, 24 | 164.9 | 180.1 |

The rppd alone moves the edge by about 26 ps between bcs and wcs, the MIM by about 6 ps, and the codes that
calibration picks for the other resistors by 3 to 5 ps the other way. The MOS capacitors move it against the
devices, so the edge is about 7 ps shorter with ss than with ff devices at equal passives. Over the four
combinations of devices and passives the edge therefore spans about 41 ps of centre, and with the 10 to 20 ps
spread between patterns inside each case it cannot fit the 50 ps window while the stagger comes from an rppd
ladder. Removing the MIM capacitors for twice the MOS capacitors (attempt record "tx_pad_edge, attempt 1")
made the spread wider. The crossing is not mended, and it stays pending.
