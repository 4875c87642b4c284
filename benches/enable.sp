* hub enable, rising at ten over 2 ns

* The ramp and the 160 ns after it carry a time point every 0.25 to 1 ns. In that time the bias starts, the
* sequencer's rail ramps up and its reset is released, and ngspice lets its step grow over each of these
* events; a step that fails to converge there is not recovered (doc/failures.md).
Ven ensrc 0 PWL(0 0 {ten} 0
+ {ten+0.25n} {0.125*vdd} {ten+0.5n} {0.25*vdd} {ten+0.75n} {0.375*vdd} {ten+1n} {0.5*vdd}
+ {ten+1.25n} {0.625*vdd} {ten+1.5n} {0.75*vdd} {ten+1.75n} {0.875*vdd} {ten+2n} {vdd}
+ {ten+2.3n} {vdd} {ten+2.6n} {vdd} {ten+3n} {vdd} {ten+3.5n} {vdd} {ten+4n} {vdd} {ten+5n} {vdd} {ten+6n} {vdd}
+ {ten+6.5n} {vdd} {ten+7n} {vdd} {ten+7.5n} {vdd} {ten+8n} {vdd} {ten+8.5n} {vdd} {ten+9n} {vdd} {ten+9.5n} {vdd} {ten+10n} {vdd} {ten+10.5n} {vdd} {ten+11n} {vdd}
+ {ten+11.5n} {vdd} {ten+12n} {vdd} {ten+12.5n} {vdd} {ten+13n} {vdd} {ten+13.5n} {vdd} {ten+14n} {vdd} {ten+14.5n} {vdd} {ten+15n} {vdd} {ten+15.5n} {vdd} {ten+16n} {vdd}
+ {ten+16.5n} {vdd} {ten+17n} {vdd} {ten+17.5n} {vdd} {ten+18n} {vdd} {ten+18.5n} {vdd} {ten+19n} {vdd} {ten+19.5n} {vdd} {ten+20n} {vdd} {ten+20.5n} {vdd} {ten+21n} {vdd}
+ {ten+21.5n} {vdd} {ten+22n} {vdd} {ten+22.5n} {vdd} {ten+23n} {vdd} {ten+23.5n} {vdd} {ten+24n} {vdd} {ten+24.5n} {vdd} {ten+25n} {vdd} {ten+25.5n} {vdd} {ten+26n} {vdd}
+ {ten+26.5n} {vdd} {ten+27n} {vdd} {ten+27.5n} {vdd} {ten+28n} {vdd} {ten+28.5n} {vdd} {ten+29n} {vdd} {ten+29.5n} {vdd} {ten+30n} {vdd} {ten+30.5n} {vdd} {ten+31n} {vdd}
+ {ten+31.5n} {vdd} {ten+32n} {vdd} {ten+32.5n} {vdd} {ten+33n} {vdd} {ten+33.5n} {vdd} {ten+34n} {vdd} {ten+34.5n} {vdd} {ten+35n} {vdd} {ten+35.5n} {vdd} {ten+36n} {vdd}
+ {ten+36.5n} {vdd} {ten+37n} {vdd} {ten+37.5n} {vdd} {ten+38n} {vdd} {ten+38.5n} {vdd} {ten+39n} {vdd} {ten+39.5n} {vdd} {ten+40n} {vdd} {ten+40.5n} {vdd} {ten+41n} {vdd}
+ {ten+41.5n} {vdd} {ten+42n} {vdd} {ten+42.5n} {vdd} {ten+43n} {vdd} {ten+43.5n} {vdd} {ten+44n} {vdd} {ten+44.5n} {vdd} {ten+45n} {vdd} {ten+45.5n} {vdd} {ten+46n} {vdd}
+ {ten+46.5n} {vdd} {ten+47n} {vdd} {ten+47.5n} {vdd} {ten+48n} {vdd} {ten+48.5n} {vdd} {ten+49n} {vdd} {ten+49.5n} {vdd} {ten+50n} {vdd} {ten+50.5n} {vdd} {ten+51n} {vdd}
+ {ten+51.5n} {vdd} {ten+52n} {vdd} {ten+52.5n} {vdd} {ten+53n} {vdd} {ten+53.5n} {vdd} {ten+54n} {vdd} {ten+54.5n} {vdd} {ten+55n} {vdd} {ten+55.5n} {vdd} {ten+56n} {vdd}
+ {ten+56.5n} {vdd} {ten+57n} {vdd} {ten+57.5n} {vdd} {ten+58n} {vdd} {ten+58.5n} {vdd} {ten+59n} {vdd} {ten+59.5n} {vdd} {ten+60n} {vdd} {ten+60.5n} {vdd} {ten+61n} {vdd}
+ {ten+61.5n} {vdd} {ten+62n} {vdd} {ten+62.5n} {vdd} {ten+63n} {vdd} {ten+63.5n} {vdd} {ten+64n} {vdd} {ten+64.5n} {vdd} {ten+65n} {vdd} {ten+65.5n} {vdd} {ten+66n} {vdd}
+ {ten+66.5n} {vdd} {ten+67n} {vdd} {ten+67.5n} {vdd} {ten+68n} {vdd} {ten+68.5n} {vdd} {ten+69n} {vdd} {ten+69.5n} {vdd} {ten+70n} {vdd} {ten+70.5n} {vdd} {ten+71n} {vdd}
+ {ten+71.5n} {vdd} {ten+72n} {vdd} {ten+72.5n} {vdd} {ten+73n} {vdd} {ten+73.5n} {vdd} {ten+74n} {vdd} {ten+74.5n} {vdd} {ten+75n} {vdd} {ten+75.5n} {vdd} {ten+76n} {vdd}
+ {ten+76.5n} {vdd} {ten+77n} {vdd} {ten+77.5n} {vdd} {ten+78n} {vdd} {ten+78.5n} {vdd} {ten+79n} {vdd} {ten+79.5n} {vdd} {ten+80n} {vdd} {ten+80.5n} {vdd} {ten+81n} {vdd}
+ {ten+81.5n} {vdd} {ten+82n} {vdd} {ten+82.5n} {vdd} {ten+83n} {vdd} {ten+83.5n} {vdd} {ten+84n} {vdd} {ten+84.5n} {vdd} {ten+85n} {vdd} {ten+85.5n} {vdd} {ten+86n} {vdd}
+ {ten+86.5n} {vdd} {ten+87n} {vdd} {ten+87.5n} {vdd} {ten+88n} {vdd} {ten+88.5n} {vdd} {ten+89n} {vdd} {ten+89.5n} {vdd} {ten+90n} {vdd} {ten+90.5n} {vdd} {ten+91n} {vdd}
+ {ten+91.5n} {vdd} {ten+92n} {vdd} {ten+92.5n} {vdd} {ten+93n} {vdd} {ten+93.5n} {vdd} {ten+94n} {vdd} {ten+94.5n} {vdd} {ten+95n} {vdd} {ten+95.5n} {vdd} {ten+96n} {vdd}
+ {ten+96.5n} {vdd} {ten+97n} {vdd} {ten+97.5n} {vdd} {ten+98n} {vdd} {ten+98.5n} {vdd} {ten+99n} {vdd} {ten+99.5n} {vdd} {ten+100n} {vdd} {ten+101n} {vdd} {ten+102n} {vdd}
+ {ten+103n} {vdd} {ten+104n} {vdd} {ten+105n} {vdd} {ten+106n} {vdd} {ten+107n} {vdd} {ten+108n} {vdd} {ten+109n} {vdd} {ten+110n} {vdd} {ten+111n} {vdd} {ten+112n} {vdd}
+ {ten+113n} {vdd} {ten+114n} {vdd} {ten+115n} {vdd} {ten+116n} {vdd} {ten+117n} {vdd} {ten+118n} {vdd} {ten+119n} {vdd} {ten+120n} {vdd} {ten+121n} {vdd} {ten+122n} {vdd}
+ {ten+123n} {vdd} {ten+124n} {vdd} {ten+125n} {vdd} {ten+126n} {vdd} {ten+127n} {vdd} {ten+128n} {vdd} {ten+129n} {vdd} {ten+130n} {vdd} {ten+131n} {vdd} {ten+132n} {vdd}
+ {ten+133n} {vdd} {ten+134n} {vdd} {ten+135n} {vdd} {ten+136n} {vdd} {ten+137n} {vdd} {ten+138n} {vdd} {ten+139n} {vdd} {ten+140n} {vdd} {ten+141n} {vdd} {ten+142n} {vdd}
+ {ten+143n} {vdd} {ten+144n} {vdd} {ten+145n} {vdd} {ten+146n} {vdd} {ten+147n} {vdd} {ten+148n} {vdd} {ten+149n} {vdd} {ten+150n} {vdd} {ten+151n} {vdd} {ten+152n} {vdd}
+ {ten+153n} {vdd} {ten+154n} {vdd} {ten+155n} {vdd} {ten+156n} {vdd} {ten+157n} {vdd} {ten+158n} {vdd} {ten+159n} {vdd} {ten+160n} {vdd})
