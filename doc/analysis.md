# Conduction angle and network loss

The stage budget starts from the ideal stage of the reference paper (Section II, Ideal PA
response). Each quad device is an ideal current source that conducts for a conduction angle
alpha of the 1.2 GHz period, and its drain current is the top of a cosine,

    i(theta) = Imax (cos theta - cos phi) / (1 - cos phi)   for |theta| < phi = alpha/2

Its Fourier series gives the DC current and every harmonic in closed form:

    I0/Imax = (sin phi - phi cos phi) / (pi (1 - cos phi))
    I1/Imax = (phi - sin phi cos phi) / (pi (1 - cos phi))
    In/Imax = 2 (sin n phi cos phi - n cos n phi sin phi) / (n (n^2 - 1) pi (1 - cos phi))   for n >= 2

The drain efficiency of harmonic n is eta_n = (1/2) (In/I0) (Vn/VDD), with the drain swing Vn
equal to VDD in the paper (no knee voltage) and a parameter of `etalon.analysis.conduction`
below that. The push-push stage takes the second harmonic, so eta2 is the figure of interest.

![Currents and drain efficiencies against conduction angle](figures/conduction.png)

The figure redraws the paper's Fig. 2 from the code with `make figures`.

## Values at the key angles

Printed by `python -m etalon.analysis.conduction`, full swing:

| angle | I0/Imax | I1/Imax | I2/Imax | I2/I0 | eta1 | eta2 |
|---|---|---|---|---|---|---|
| 60 | 0.1106 | 0.2152 | 0.1980 | 1.790 | 97.3 % | 89.5 % |
| 90 | 0.1649 | 0.3102 | 0.2562 | 1.553 | 94.0 % | 77.7 % |
| 120 | 0.2180 | 0.3910 | 0.2757 | 1.265 | 89.7 % | 63.2 % |
| 150 | 0.2693 | 0.4548 | 0.2580 | 0.958 | 84.4 % | 47.9 % |
| 180 | 0.3183 | 0.5000 | 0.2122 | 0.667 | 78.5 % | 33.3 % |
| 240 | 0.4060 | 0.5363 | 0.0919 | 0.226 | 66.1 % | 11.3 % |
| 300 | 0.4720 | 0.5204 | 0.0142 | 0.030 | 55.1 % | 1.5 % |
| 360 | 0.5000 | 0.5000 | 0.0000 | 0.000 | 50.0 % | 0.0 % |

The second-harmonic current peaks at 120 degrees (I2/Imax = 0.2757, same command), which is where
the stage budget takes I2/Imax = 0.276 and I0/Imax = 0.218. At 150 degrees, nearer to what 0.6 V
of drive gives the quad, I2/I0 falls from 1.27 to 0.96, so the same output power costs about a
third more DC current.

eta2 has no peak inside the range. It falls at every 1 degree step, from 100.0 % at 1 degree to
0 at 360 degrees (class A), so its largest value lies at the smallest angle, where I2 itself
vanishes.
At the peak of I2 it is 63.2 %. The fundamental peaks at 245.13 degrees (I1/Imax = 0.5365).
Both lines are printed by the same command.

## Network loss

The paper's impedance transformation network passes 75 % of the drain power to the load
(reference paper, Section III, Non-idealities of the PA implementation). As a loss this is
10 log10(1/0.75) = 1.249 dB, printed by `python -m etalon.analysis.network`. The paper rounds it
to 1.2 dB. Budgets take the loss from `etalon.analysis.network.loss_db()` and never type it.

## Check against an ideal deck

`benches/ideal_stage.sp` draws the truncated cosine from VDD through a resistive load with an
ideal current source and two ideal switches, and takes the Fourier series of the supply current
and of the load voltage in its control script (ngspice `fourier`, 4096 points over the second
period). The load is set at each angle for a second-harmonic swing of VDD, from I2 found by
numerical integration. `python -m etalon.analysis.ideal_stage` runs it at 60, 120, 180, 240 and
300 degrees, and the unit tests run the same comparison under `make test`. One run of that command
with ngspice 45 gave:

| comparison | largest difference |
|---|---|
| deck against closed form, I0, I1 and I2 | 6.2e-8 Imax (I2 at 120 degrees) |
| deck against closed form, eta2 | 3.3e-5 points (240 degrees) |
| numerical integration (scipy quad) against closed form, I0, I1 and I2 | 1.4e-16 Imax |

The limits of the comparison are 0.005 Imax and 0.5 points. Two deliberate test bugs under
`tests/faults/` (I2 doubled, I1 and I2 swapped), applied to a copy of the module, each break it.
