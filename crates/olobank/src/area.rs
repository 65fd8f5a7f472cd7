use std::path::Path;

/// Largest difference allowed between the generator's box and the area that signoff reports.
pub const AREA_TOLERANCE: f64 = 0.01;

/// Reads CELL.area_um2 from a signoff report.json.
pub fn reported_area(report: &Path, cell: &str) -> Result<f64, String> {
    let text = std::fs::read_to_string(report)
        .map_err(|e| format!("cannot read {}: {e}", report.display()))?;
    let json: serde_json::Value = serde_json::from_str(&text)
        .map_err(|e| format!("{} is no JSON report: {e}", report.display()))?;
    let key = format!("{cell}.area_um2");
    json.get("figures")
        .and_then(|f| f.get(&key))
        .and_then(|v| v.as_f64())
        .ok_or_else(|| format!("{} holds no figure {key}", report.display()))
}

/// Compares the two areas; the relative difference is taken against the reported one.
pub fn compare(generator_um2: f64, reported_um2: f64) -> Result<f64, String> {
    if !(reported_um2.is_finite()
        && reported_um2 > 0.0
        && generator_um2.is_finite()
        && generator_um2 > 0.0)
    {
        return Err(format!(
            "areas must be positive (generator {generator_um2}, signoff {reported_um2})"
        ));
    }
    let difference = (generator_um2 - reported_um2) / reported_um2;
    if difference.abs() > AREA_TOLERANCE {
        return Err(format!(
            "generator box {generator_um2:.3} um2 against {reported_um2:.3} um2 from signoff: {:+.2}%",
            difference * 100.0
        ));
    }
    Ok(difference)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn just_inside_and_just_past_the_tolerance() {
        assert!(compare(101.0, 100.0).is_ok());
        assert!(compare(99.0, 100.0).is_ok());
        assert!(compare(101.01, 100.0).is_err());
        assert!(compare(98.99, 100.0).is_err());
    }

    #[test]
    fn zero_or_negative_is_refused() {
        assert!(compare(0.0, 100.0).is_err());
        assert!(compare(100.0, 0.0).is_err());
        assert!(compare(100.0, f64::NAN).is_err());
    }

    #[test]
    fn missing_garbled_or_incomplete_reports_fail() {
        let folder = std::env::temp_dir().join(format!("olobank-area-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        assert!(reported_area(&folder.join("absent.json"), "ota").is_err());
        let garbled = folder.join("garbled.json");
        std::fs::write(&garbled, "{\"figures\": {\"ota.area_um2\": ").unwrap();
        assert!(reported_area(&garbled, "ota").is_err());
        let other = folder.join("other.json");
        std::fs::write(&other, "{\"figures\": {\"pair.area_um2\": 297.5}}").unwrap();
        assert!(reported_area(&other, "ota").is_err());
        assert_eq!(reported_area(&other, "pair").unwrap(), 297.5);
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
