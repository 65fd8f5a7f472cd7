use std::f64::consts::PI;

pub const BOLTZMANN: f64 = 1.380649e-23;
pub const CHARGE: f64 = 1.602176634e-19;

const ZERO_CELSIUS: f64 = 273.15;

fn positive(what: &str, value: f64, unit: &str) -> Result<f64, String> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(format!(
            "{what} must be positive and finite, not {value:e} {unit}"
        ))
    }
}

fn finite(what: &str, value: f64, unit: &str) -> Result<f64, String> {
    if value.is_finite() {
        Ok(value)
    } else {
        Err(format!("{what} must be finite, not {value} {unit}"))
    }
}

fn kappa_in_range(what: &str, kappa: f64) -> Result<f64, String> {
    if kappa > 0.0 && kappa < 1.0 {
        Ok(kappa)
    } else {
        Err(format!(
            "{what} must lie strictly between 0 and 1, not {kappa}"
        ))
    }
}

/// kT/q at a temperature in degrees Celsius (27 C gives about 25.865 mV).
pub fn thermal_voltage(temp_c: f64) -> Result<f64, String> {
    finite("temperature", temp_c, "C")?;
    if temp_c <= -ZERO_CELSIUS {
        return Err(format!(
            "temperature {temp_c} C is at or below absolute zero"
        ));
    }
    Ok(BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE)
}

/// gm of one source-degenerated transconductor in weak inversion: kappa^2 Ib / ((1 + kappa) 2 VT).
pub fn gm_weak(ib: f64, kappa: f64, vt: f64) -> Result<f64, String> {
    gm_weak_devices(ib, kappa, kappa, vt)
}

/// gm in weak inversion with the input device's and the diode's own kappa:
/// kappa_in kappa_d Ib / (2 (1 + kappa_d) VT).
pub fn gm_weak_devices(ib: f64, kappa_in: f64, kappa_d: f64, vt: f64) -> Result<f64, String> {
    positive("tail current", ib, "A")?;
    kappa_in_range("input device kappa", kappa_in)?;
    kappa_in_range("diode kappa", kappa_d)?;
    positive("thermal voltage", vt, "V")?;
    Ok(kappa_in * kappa_d * ib / (2.0 * (1.0 + kappa_d) * vt))
}

/// gm from the operating point of the input device and its degeneration diode: gm_in gm_d / (gms_in + gm_d).
pub fn gm_from_op(gm_in: f64, gms_in: f64, gm_d: f64) -> Result<f64, String> {
    positive("input device gm", gm_in, "S")?;
    positive("input device gms", gms_in, "S")?;
    positive("diode gm", gm_d, "S")?;
    Ok(gm_in * gm_d / (gms_in + gm_d))
}

/// kappa of a device from its operating point: gm / gms, with gms the source transconductance.
pub fn kappa_from_op(gm: f64, gms: f64) -> Result<f64, String> {
    positive("gm", gm, "S")?;
    positive("gms", gms, "S")?;
    kappa_in_range(
        &format!("kappa from gm {gm:e} S and gms {gms:e} S"),
        gm / gms,
    )
}

/// The resonator: v1/vin = (gm1/C) s / (s^2 + s gm4/C + gm2 gm3/C^2).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Tank {
    pub gm1: f64,
    pub gm2: f64,
    pub gm3: f64,
    pub gm4: f64,
    pub c: f64,
}

impl Tank {
    pub fn new(gm1: f64, gm2: f64, gm3: f64, gm4: f64, c: f64) -> Result<Tank, String> {
        Ok(Tank {
            gm1: positive("gm1", gm1, "S")?,
            gm2: positive("gm2", gm2, "S")?,
            gm3: positive("gm3", gm3, "S")?,
            gm4: positive("gm4", gm4, "S")?,
            c: positive("tank capacitance", c, "F")?,
        })
    }

    /// sqrt(gm2 gm3) / C, in rad/s.
    pub fn w0(&self) -> f64 {
        (self.gm2 * self.gm3).sqrt() / self.c
    }

    /// sqrt(gm2 gm3) / gm4.
    pub fn q(&self) -> f64 {
        (self.gm2 * self.gm3).sqrt() / self.gm4
    }

    /// gm1 / C, in rad/s.
    pub fn k(&self) -> f64 {
        self.gm1 / self.c
    }

    /// gm1 / gm4, the gain at w0.
    pub fn peak_gain(&self) -> f64 {
        self.gm1 / self.gm4
    }

    /// Q with output conductances g1 on v1 and g2 on v2 and both capacitors equal, from
    /// s^2 C^2 + s C (gm4 + g1 + g2) + gm2 gm3 + (gm4 + g1) g2.
    pub fn q_with_losses(&self, g1: f64, g2: f64) -> Result<f64, String> {
        for (what, value) in [("conductance on v1", g1), ("conductance on v2", g2)] {
            if !(value.is_finite() && value >= 0.0) {
                return Err(format!("{what} must be zero or positive, not {value:e} S"));
            }
        }
        Ok((self.gm2 * self.gm3 + (self.gm4 + g1) * g2).sqrt() / (self.gm4 + g1 + g2))
    }

    /// Damped centre frequency sqrt(4 gm2 gm3 - gm4^2) / (2 C), in rad/s.
    pub fn wc(&self) -> Result<f64, String> {
        damped_wc(self.gm2, self.gm3, self.gm4, self.c, self.c)
    }
}

/// Damped centre frequency with C1 on v1 and C2 on v2, from s^2 + s gm4/C1 + gm2 gm3/(C1 C2),
/// as sqrt(4 gm2 gm3/(C1 C2) - (gm4/C1)^2) / 2, in rad/s.
pub fn damped_wc(gm2: f64, gm3: f64, gm4: f64, c1: f64, c2: f64) -> Result<f64, String> {
    let (gm2, gm3, gm4) = (
        positive("gm2", gm2, "S")?,
        positive("gm3", gm3, "S")?,
        positive("gm4", gm4, "S")?,
    );
    let (c1, c2) = (positive("C1", c1, "F")?, positive("C2", c2, "F")?);
    let square = 4.0 * gm2 * gm3 / (c1 * c2);
    let damping = (gm4 / c1).powi(2);
    if square <= damping {
        return Err(format!(
            "no damped resonance: 4 gm2 gm3/(C1 C2) = {square:e} s^-2 does not exceed (gm4/C1)^2 = {damping:e} s^-2"
        ));
    }
    Ok((square - damping).sqrt() / 2.0)
}

/// Units of I_f in each tail, in the order gm1, gm2, gm3, gm4.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct TailRatio {
    pub gm1: u32,
    pub gm2: u32,
    pub gm3: u32,
    pub gm4: u32,
}

impl Default for TailRatio {
    fn default() -> Self {
        TailRatio {
            gm1: 1,
            gm2: 10,
            gm3: 10,
            gm4: 1,
        }
    }
}

impl TailRatio {
    fn check(&self) -> Result<(), String> {
        if [self.gm1, self.gm2, self.gm3, self.gm4].contains(&0) {
            return Err(format!(
                "tail ratio {}:{}:{}:{} has a zero unit count",
                self.gm1, self.gm2, self.gm3, self.gm4
            ));
        }
        Ok(())
    }

    /// The tank with each tail at its units of I_f, every gm from gm_weak.
    pub fn tank(&self, unit_current: f64, kappa: f64, vt: f64, c: f64) -> Result<Tank, String> {
        self.check()?;
        positive("unit tail current", unit_current, "A")?;
        let gm = |units: u32| gm_weak(units as f64 * unit_current, kappa, vt);
        Tank::new(
            gm(self.gm1)?,
            gm(self.gm2)?,
            gm(self.gm3)?,
            gm(self.gm4)?,
            c,
        )
    }
}

/// The unit tail current I_f whose damped centre frequency wc/(2 pi) is fc_hz, in weak inversion with one kappa:
/// I_f = 2 C (2 pi fc) / (g sqrt(4 r2 r3 - r4^2)) with g = kappa^2 / ((1 + kappa) 2 VT).
pub fn unit_current_for(
    fc_hz: f64,
    c: f64,
    kappa: f64,
    vt: f64,
    ratio: TailRatio,
) -> Result<f64, String> {
    positive("centre frequency", fc_hz, "Hz")?;
    positive("tank capacitance", c, "F")?;
    kappa_in_range("kappa", kappa)?;
    positive("thermal voltage", vt, "V")?;
    ratio.check()?;

    let (r2, r3, r4) = (ratio.gm2 as f64, ratio.gm3 as f64, ratio.gm4 as f64);
    let margin = 4.0 * r2 * r3 - r4 * r4;
    if margin <= 0.0 {
        return Err(format!(
            "tail ratio {}:{}:{}:{} gives no damped resonance (4 r2 r3 = {} against r4^2 = {})",
            ratio.gm1,
            ratio.gm2,
            ratio.gm3,
            ratio.gm4,
            4.0 * r2 * r3,
            r4 * r4
        ));
    }

    let g = kappa * kappa / ((1.0 + kappa) * 2.0 * vt);
    Ok(2.0 * c * (2.0 * PI * fc_hz) / (g * margin.sqrt()))
}

/// Phase lag, in radians, of a transconductor with a current-mirror load at angular frequency w.
/// Half the signal passes the mirror pole gm_mirror / c_mirror, so the lag is about w / (2 wp).
pub fn mirror_lag(w: f64, gm_mirror: f64, c_mirror: f64) -> Result<f64, String> {
    positive("angular frequency", w, "rad/s")?;
    positive("mirror gm", gm_mirror, "S")?;
    positive("mirror capacitance", c_mirror, "F")?;
    Ok(w * c_mirror / (2.0 * gm_mirror))
}

/// Phase lead, in radians, from capacitance at the source of the input device.
/// G(s) = G0 (1 + s Cs/gm_d) / (1 + s Cs/(gms_in + gm_d)), so the lead is about w Cs gms_in / (gm_d (gms_in + gm_d)).
pub fn degeneration_lead(w: f64, c_source: f64, gm_d: f64, gms_in: f64) -> Result<f64, String> {
    positive("angular frequency", w, "rad/s")?;
    positive("source capacitance", c_source, "F")?;
    positive("diode gm", gm_d, "S")?;
    positive("input device gms", gms_in, "S")?;
    Ok(w * c_source * gms_in / (gm_d * (gms_in + gm_d)))
}

/// Q of the tank when gm2 and gm3 carry net lags phi2 and phi3 (lag minus lead, in radians).
/// The loop lag adds a negative conductance Q gm4 (phi2 + phi3), so Q' = Q / (1 - Q (phi2 + phi3)).
pub fn q_with_excess_phase(q: f64, phi2: f64, phi3: f64) -> Result<f64, String> {
    positive("Q", q, "")?;
    finite("gm2 excess phase", phi2, "rad")?;
    finite("gm3 excess phase", phi3, "rad")?;
    let denominator = 1.0 - q * (phi2 + phi3);
    if denominator <= 0.0 {
        return Err(format!(
            "Q {q} with excess phase {} rad gives 1 - Q (phi2 + phi3) = {denominator}, so the tank would oscillate",
            phi2 + phi3
        ));
    }
    Ok(q / denominator)
}

/// Area and fringe capacitance of cap_cmim at the typical corner (cap_carea and CJSW of the kit's model).
pub const CMIM_AREA: f64 = 1.5e-15;
pub const CMIM_FRINGE: f64 = 40e-18;

/// Capacitance of one cap_cmim from the kit's model, in F.
pub fn cmim(w: i64, l: i64) -> f64 {
    let (w, l) = (w as f64 / 1e3, l as f64 / 1e3);
    CMIM_AREA * w * l + CMIM_FRINGE * 2.0 * (w + l)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(actual: f64, expected: f64, tolerance: f64) -> bool {
        ((actual - expected) / expected).abs() < tolerance
    }

    #[test]
    fn thermal_voltage_at_27_c() {
        // 1.380649e-23 * 300.15 / 1.602176634e-19 = 25.865 mV
        let vt = thermal_voltage(27.0).unwrap();
        assert!((vt - 25.865e-3).abs() < 0.01e-3, "{vt}");
        assert!(thermal_voltage(-273.15).is_err());
        assert!(thermal_voltage(-300.0).is_err());
        assert!(thermal_voltage(f64::NAN).is_err());
    }

    #[test]
    fn gm_weak_at_100_na() {
        // 0.49 * 1e-7 / (1.7 * 2 * 0.02585) = 5.575e-7 S
        let gm = gm_weak(100e-9, 0.7, 0.02585).unwrap();
        assert!(close(gm, 5.575e-7, 1e-3), "{gm}");
    }

    #[test]
    fn gm_with_separate_kappas() {
        // 0.85 * 0.80 * 1e-7 / (2 * 1.80 * 0.02585) = 7.307e-7 S
        let gm = gm_weak_devices(100e-9, 0.85, 0.80, 0.02585).unwrap();
        assert!(close(gm, 7.307e-7, 1e-3), "{gm}");

        // 0.80 * 0.85 * 1e-7 / (2 * 1.85 * 0.02585) = 7.110e-7 S
        let swapped = gm_weak_devices(100e-9, 0.80, 0.85, 0.02585).unwrap();
        assert!(close(swapped, 7.110e-7, 1e-3), "{swapped}");

        assert_eq!(
            gm_weak_devices(100e-9, 0.7, 0.7, 0.02585).unwrap(),
            gm_weak(100e-9, 0.7, 0.02585).unwrap()
        );
    }

    #[test]
    fn gm_from_operating_point() {
        // 1.53 * 1.476 / (1.865 + 1.476) = 0.676 uS
        let gm = gm_from_op(1.53e-6, 1.865e-6, 1.476e-6).unwrap();
        assert!(close(gm, 0.6759e-6, 1e-3), "{gm}");
    }

    #[test]
    fn op_and_weak_inversion_agree() {
        // each branch carries Ib / 2, so gm_in = kappa_in I / VT, gms_in = I / VT, gm_d = kappa_d I / VT
        let (ib, kappa_in, kappa_d, vt) = (100e-9, 0.85, 0.80, 0.02585);
        let branch = ib / 2.0 / vt;
        let gm = gm_from_op(kappa_in * branch, branch, kappa_d * branch).unwrap();
        assert!(close(
            gm,
            gm_weak_devices(ib, kappa_in, kappa_d, vt).unwrap(),
            1e-12
        ));
    }

    #[test]
    fn kappa_from_operating_point() {
        assert!(close(
            kappa_from_op(1.53e-6, 1.865e-6).unwrap(),
            0.8204,
            1e-3
        ));
        assert!(kappa_from_op(2e-6, 2e-6).is_err());
        assert!(kappa_from_op(3e-6, 2e-6).is_err());
        assert!(kappa_from_op(0.0, 2e-6).is_err());
        assert!(kappa_from_op(-1e-6, 2e-6).is_err());
    }

    #[test]
    fn tank_figures() {
        let tank = Tank::new(0.5e-6, 5e-6, 5e-6, 0.5e-6, 2e-12).unwrap();

        // 5 uS / 2 pF
        assert!(close(tank.w0(), 2.5e6, 1e-9));
        assert!(close(tank.q(), 10.0, 1e-9));
        // 0.5 uS / 2 pF
        assert!(close(tank.k(), 2.5e5, 1e-9));
        assert!(close(tank.peak_gain(), 1.0, 1e-9));
        // sqrt(100 - 0.25) uS / 4 pF = 9.98749 uS / 4 pF
        assert!(close(tank.wc().unwrap(), 2.49687e6, 1e-5));
    }

    #[test]
    fn q_with_unequal_gm2_gm3() {
        // sqrt(2 * 8) uS / 0.5 uS = 8
        let forward = Tank::new(1e-6, 2e-6, 8e-6, 0.5e-6, 1e-12).unwrap();
        let reverse = Tank::new(1e-6, 8e-6, 2e-6, 0.5e-6, 1e-12).unwrap();
        assert!(close(forward.q(), 8.0, 1e-9));
        assert!(close(reverse.q(), 8.0, 1e-9));
    }

    #[test]
    fn q_with_output_conductance() {
        let tank = Tank::new(0.1e-6, 1e-6, 1e-6, 0.1e-6, 2e-12).unwrap();
        assert!(close(tank.q_with_losses(0.0, 0.0).unwrap(), 10.0, 1e-12));
        // sqrt(1e-12 + 0.11e-6 * 0.01e-6) / 0.12e-6 = 8.3379
        assert!(close(
            tank.q_with_losses(0.01e-6, 0.01e-6).unwrap(),
            8.3379,
            1e-4
        ));
        // sqrt(1e-12 + 0.12e-6 * 0.01e-6) / 0.13e-6 = 7.6969, and swapped sqrt(1e-12 + 0.11e-6 * 0.02e-6) / 0.13e-6 = 7.7008
        assert!(close(
            tank.q_with_losses(0.02e-6, 0.01e-6).unwrap(),
            7.6969,
            1e-4
        ));
        assert!(close(
            tank.q_with_losses(0.01e-6, 0.02e-6).unwrap(),
            7.7008,
            1e-4
        ));
        assert!(tank.q_with_losses(-1e-9, 0.0).is_err());
        assert!(tank.q_with_losses(0.0, f64::NAN).is_err());
    }

    #[test]
    fn wc_at_the_damping_edge() {
        // 4 gm2 gm3 = 4 pS^2 against gm4^2 = 3.996 pS^2, so wc = sqrt(0.003999e-12) / 2 pF = 31.6 krad/s
        let above = Tank::new(1e-6, 1e-6, 1e-6, 1.999e-6, 1e-12).unwrap();
        let wc = above.wc().unwrap();
        assert!(close(wc, 3.1619e4, 1e-3), "{wc}");
        assert!(wc < 0.05 * above.w0());

        let below = Tank::new(1e-6, 1e-6, 1e-6, 2.001e-6, 1e-12).unwrap();
        assert!(below.wc().is_err());
    }

    #[test]
    fn unit_current_at_50_khz() {
        // g = 0.64 / (1.8 * 2 * 0.02585) = 6.8773 S/A
        // I_f = 2 * 2e-12 * 2 pi 50e3 / (6.8773 * sqrt(399)) = 1.25664e-6 / 137.376 = 9.147 nA
        let ratio = TailRatio::default();
        let unit = unit_current_for(50e3, 2e-12, 0.8, 0.02585, ratio).unwrap();
        assert!(close(unit, 9.147e-9, 1e-3), "{unit}");

        let tank = ratio.tank(unit, 0.8, 0.02585, 2e-12).unwrap();
        let fc = tank.wc().unwrap() / (2.0 * PI);
        assert!(close(fc, 50e3, 1e-9), "{fc}");
    }

    #[test]
    fn default_tail_ratio() {
        assert_eq!(
            TailRatio::default(),
            TailRatio {
                gm1: 1,
                gm2: 10,
                gm3: 10,
                gm4: 1
            }
        );
        let tank = TailRatio::default()
            .tank(10e-9, 0.8, 0.02585, 2e-12)
            .unwrap();
        assert!(close(tank.gm2, 10.0 * tank.gm1, 1e-12));
        assert!(close(tank.q(), 10.0, 1e-12));
    }

    #[test]
    fn refuses_bad_values() {
        assert!(gm_weak(0.0, 0.7, 0.02585).is_err());
        assert!(gm_weak(-100e-9, 0.7, 0.02585).is_err());
        assert!(gm_weak(f64::NAN, 0.7, 0.02585).is_err());
        assert!(gm_weak(100e-9, 0.7, 0.0).is_err());
        for kappa in [0.0, 1.0, 1.2, f64::NAN] {
            assert!(gm_weak(100e-9, kappa, 0.02585).is_err(), "{kappa}");
            assert!(
                gm_weak_devices(100e-9, kappa, 0.8, 0.02585).is_err(),
                "{kappa}"
            );
            assert!(
                gm_weak_devices(100e-9, 0.8, kappa, 0.02585).is_err(),
                "{kappa}"
            );
        }

        assert!(Tank::new(1e-6, 1e-6, 1e-6, 1e-6, 0.0).is_err());
        assert!(Tank::new(f64::NAN, 1e-6, 1e-6, 1e-6, 1e-12).is_err());
        assert!(Tank::new(1e-6, -1e-6, 1e-6, 1e-6, 1e-12).is_err());
        assert!(gm_from_op(1e-6, 0.0, 1e-6).is_err());

        assert!(unit_current_for(0.0, 2e-12, 0.8, 0.02585, TailRatio::default()).is_err());
        assert!(unit_current_for(50e3, 0.0, 0.8, 0.02585, TailRatio::default()).is_err());
        assert!(unit_current_for(50e3, 2e-12, 1.0, 0.02585, TailRatio::default()).is_err());
        assert!(unit_current_for(50e3, 2e-12, 0.8, f64::NAN, TailRatio::default()).is_err());

        let no_gm4 = TailRatio {
            gm4: 0,
            ..TailRatio::default()
        };
        assert!(unit_current_for(50e3, 2e-12, 0.8, 0.02585, no_gm4).is_err());
        assert!(no_gm4.tank(10e-9, 0.8, 0.02585, 2e-12).is_err());
        assert!(TailRatio::default().tank(0.0, 0.8, 0.02585, 2e-12).is_err());
        let heavy_gm4 = TailRatio {
            gm1: 1,
            gm2: 1,
            gm3: 1,
            gm4: 2,
        };
        assert!(unit_current_for(50e3, 2e-12, 0.8, 0.02585, heavy_gm4).is_err());

        let message = gm_weak(-100e-9, 0.7, 0.02585).unwrap_err();
        assert!(
            message.contains("tail current") && message.contains("-1e-7"),
            "{message}"
        );
    }

    #[test]
    fn mirror_lag_at_one_point() {
        // wp = 10 uS / 100 fF = 1e8 rad/s, lag = 1e6 / 2e8
        let lag = mirror_lag(1e6, 10e-6, 100e-15).unwrap();
        assert!(close(lag, 5e-3, 1e-9), "{lag}");
        assert!(mirror_lag(0.0, 10e-6, 100e-15).is_err());
        assert!(mirror_lag(-1e6, 10e-6, 100e-15).is_err());
        assert!(mirror_lag(1e6, 10e-6, 0.0).is_err());
    }

    #[test]
    fn degeneration_lead_at_one_point() {
        // 1e6 * 50e-15 * 1.865e-6 / (1.476e-6 * 3.341e-6) = 9.325e-14 / 4.9313e-12 = 0.01891 rad
        let lead = degeneration_lead(1e6, 50e-15, 1.476e-6, 1.865e-6).unwrap();
        assert!(close(lead, 0.01891, 1e-3), "{lead}");
        assert!(degeneration_lead(0.0, 50e-15, 1.476e-6, 1.865e-6).is_err());
        assert!(degeneration_lead(1e6, 0.0, 1.476e-6, 1.865e-6).is_err());
    }

    #[test]
    fn excess_phase_on_q() {
        // 10 / (1 - 10 * 0.02)
        assert!(close(
            q_with_excess_phase(10.0, 0.01, 0.01).unwrap(),
            12.5,
            1e-12
        ));
        assert_eq!(q_with_excess_phase(10.0, 0.0, 0.0).unwrap(), 10.0);

        // net lead: 10 / (1 + 10 * 0.02)
        let led = q_with_excess_phase(10.0, -0.01, -0.01).unwrap();
        assert!(close(led, 8.3333, 1e-4), "{led}");

        assert!(q_with_excess_phase(10.0, 0.05, 0.05).is_err());
        assert!(q_with_excess_phase(10.0, 0.08, 0.04).is_err());
        assert!(q_with_excess_phase(10.0, f64::NAN, 0.0).is_err());
        assert!(q_with_excess_phase(0.0, 0.01, 0.01).is_err());
    }

    #[test]
    fn damped_wc_with_unequal_capacitors() {
        // 4 * 1e-6 * 1e-6 / (2e-12 * 1e-12) = 2e12; (1e-7 / 2e-12)^2 = 2.5e9; sqrt(1.9975e12) / 2 = 706,665 rad/s
        let wc = damped_wc(1e-6, 1e-6, 1e-7, 2e-12, 1e-12).unwrap();
        assert!(close(wc, 706_665.0, 1e-5), "{wc}");
        // swapped: (1e-7 / 1e-12)^2 = 1e10; sqrt(1.99e12) / 2 = 705,337 rad/s
        let swapped = damped_wc(1e-6, 1e-6, 1e-7, 1e-12, 2e-12).unwrap();
        assert!(close(swapped, 705_337.0, 1e-5), "{swapped}");
        let tank = Tank::new(1e-7, 1e-6, 1e-6, 1e-7, 2e-12).unwrap();
        assert_eq!(
            damped_wc(1e-6, 1e-6, 1e-7, 2e-12, 2e-12).unwrap(),
            tank.wc().unwrap()
        );
        assert!(damped_wc(1e-6, 1e-6, 1e-7, 0.0, 2e-12).is_err());
        assert!(damped_wc(1e-8, 1e-8, 1e-7, 2e-12, 2e-12).is_err());
    }
}
