//! Design rules of SG13G2 in nanometres, each under the name that the layout rules manual gives it.
//! Areas are in square nanometres.

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rule {
    pub name: &'static str,
    pub value: i64,
}

macro_rules! rules {
    ($($id:ident = $name:literal, $value:expr;)*) => {
        $(pub const $id: Rule = Rule { name: $name, value: $value };)*
        pub const ALL: &[Rule] = &[$($id),*];
    };
}

rules! {
    GRID = "grid", 5;

    NW_A = "NW.a", 620;
    NW_B = "NW.b", 620;
    NW_B1 = "NW.b1", 1800;
    NW_C = "NW.c", 310;
    NW_C1 = "NW.c1", 620;
    NW_D1 = "NW.d1", 620;
    NW_E = "NW.e", 240;
    NW_F = "NW.f", 240;
    NW_F1 = "NW.f1", 620;

    ACT_A = "Act.a", 150;
    ACT_B = "Act.b", 210;
    ACT_C = "Act.c", 230;

    TGO_A = "TGO.a", 270;
    TGO_B = "TGO.b", 270;
    TGO_C = "TGO.c", 340;
    TGO_D = "TGO.d", 340;
    TGO_E = "TGO.e", 860;
    TGO_F = "TGO.f", 860;

    GAT_A3 = "Gat.a3", 450;
    GAT_A4 = "Gat.a4", 400;
    GAT_B = "Gat.b", 180;
    GAT_B1 = "Gat.b1", 250;
    GAT_C = "Gat.c", 180;
    GAT_D = "Gat.d", 70;

    PSD_A = "pSD.a", 310;
    PSD_C = "pSD.c", 180;
    PSD_C1 = "pSD.c1", 30;
    PSD_D = "pSD.d", 180;
    PSD_D1 = "pSD.d1", 30;
    PSD_I1 = "pSD.i1", 400;
    PSD_J1 = "pSD.j1", 400;

    CNT_A = "Cnt.a", 160;
    CNT_B = "Cnt.b", 180;
    CNT_C = "Cnt.c", 70;
    CNT_D = "Cnt.d", 70;
    CNT_E = "Cnt.e", 140;
    CNT_F = "Cnt.f", 110;
    CNT_G1 = "Cnt.g1", 90;
    CNT_G2 = "Cnt.g2", 90;

    M1_A = "M1.a", 160;
    M1_B = "M1.b", 180;
    M1_C1 = "M1.c1", 50;
    M1_D = "M1.d", 90_000;
    M1_E = "M1.e", 220;

    V1_A = "V1.a", 190;
    V1_B = "V1.b", 220;
    V1_C1 = "V1.c1", 50;

    M2_A = "M2.a", 200;
    M2_B = "M2.b", 210;
    M2_C1 = "M2.c1", 50;
    M2_D = "M2.d", 144_000;
    M2_E = "M2.e", 240;

    V2_A = "V2.a", 190;
    V2_B = "V2.b", 220;
    V2_C1 = "V2.c1", 50;

    M3_A = "M3.a", 200;
    M3_B = "M3.b", 210;
    M3_C1 = "M3.c1", 50;
    M3_E = "M3.e", 240;

    V3_A = "V3.a", 190;
    V3_B = "V3.b", 220;
    V3_C1 = "V3.c1", 50;

    M4_A = "M4.a", 200;
    M4_B = "M4.b", 210;
    M4_C1 = "M4.c1", 50;

    V4_A = "V4.a", 190;
    V4_B = "V4.b", 220;
    V4_C1 = "V4.c1", 50;

    M5_A = "M5.a", 200;
    M5_B = "M5.b", 210;
    M5_C1 = "M5.c1", 50;

    TV1_A = "TV1.a", 420;
    TV1_B = "TV1.b", 420;
    TV1_C = "TV1.c", 100;
    TV1_D = "TV1.d", 420;

    TM1_A = "TM1.a", 1640;
    TM1_B = "TM1.b", 1640;

    MIM_A = "MIM.a", 1140;
    MIM_B = "MIM.b", 600;
    MIM_C = "MIM.c", 600;
    MIM_D = "MIM.d", 360;
    MIM_E = "MIM.e", 600;
    MIM_F = "MIM.f", 1_300_000;
    MIM_G = "MIM.g", 5_625_000_000;
    MIM_GR = "MIM.gR", 174_800_000_000;

    SAL_A = "Sal.a", 420;
    SAL_B = "Sal.b", 420;
    SAL_C = "Sal.c", 200;
    SAL_D = "Sal.d", 200;
    SAL_E = "Sal.e", 200;

    EXTB_A = "EXTB.a", 310;
    EXTB_B = "EXTB.b", 310;
    EXTB_C = "EXTB.c", 310;

    RPPD_A = "Rppd.a", 500;
    RPPD_B = "Rppd.b", 180;
    RPPD_C = "Rppd.c", 200;
    RPPD_D = "Rppd.d", 180;
    RPPD_E = "Rppd.e", 500;

    LU_A = "LU.a", 20_000;
    LU_B = "LU.b", 20_000;
    LU_D = "LU.d", 6_000;
}

/// Valid range of the thick-oxide device models, per finger.
pub const HV_W_MIN: i64 = 300;
pub const HV_W_MAX: i64 = 10_000;
pub const HV_L_MAX: i64 = 10_000;

impl Rule {
    /// Whether the value is an area, in square nanometres.
    pub fn is_area(&self) -> bool {
        matches!(self.name, "M1.d" | "M2.d" | "MIM.f" | "MIM.g" | "MIM.gR")
    }

    /// The key of this rule in the kit's DRC table (sg13g2_tech_default.json).
    pub fn kit_key(&self) -> String {
        let key = self.name.replace('.', "_");
        for prefix in ["M2_", "M3_", "M4_", "M5_"] {
            if let Some(rest) = key.strip_prefix(prefix) {
                return format!("Mn_{rest}");
            }
        }
        for prefix in ["V2_", "V3_", "V4_"] {
            if let Some(rest) = key.strip_prefix(prefix) {
                return format!("Vn_{rest}");
            }
        }
        if let Some(rest) = key.strip_prefix("MIM_") {
            return format!("Mim_{rest}");
        }
        key
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn kit_file(relative: &str) -> String {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kits");
        let path = PathBuf::from(root)
            .join("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks")
            .join(relative);
        std::fs::read_to_string(&path)
            .unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()))
    }

    fn kit_value(table: &str, key: &str) -> Option<f64> {
        let pattern = format!("\"{key}\":");
        let start = table.find(&pattern)? + pattern.len();
        let rest = &table[start..];
        let end = rest.find([',', '\n', '}'])?;
        rest[..end].trim().parse().ok()
    }

    /// A value that the deck writes into its own message, as in output("M2.c1", "... = 0.05").
    fn deck_value(deck: &str, name: &str) -> Option<f64> {
        let pattern = format!("output(\"{name}\", \"");
        let start = deck.find(&pattern)? + pattern.len();
        let message = &deck[start..start + deck[start..].find('"')?];
        message.rsplit_once("= ")?.1.trim().parse().ok()
    }

    #[test]
    fn every_rule_equals_the_kit_table() {
        let table = kit_file("sg13g2_tech_default.json");
        let deck = kit_file("sg13g2_maximal.drc");
        for rule in ALL {
            let kit = kit_value(&table, &rule.kit_key())
                .or_else(|| deck_value(&deck, rule.name))
                .unwrap_or_else(|| {
                    panic!(
                        "{} is neither in the kit's table nor in its deck",
                        rule.name
                    )
                });
            let scale = if rule.is_area() { 1e6 } else { 1e3 };
            let kit_nm = (kit * scale).round() as i64;
            assert_eq!(
                rule.value, kit_nm,
                "{} is {} nm here and {} nm in the kit",
                rule.name, rule.value, kit_nm
            );
        }
    }

    #[test]
    fn the_table_reader_refuses_an_unknown_key() {
        assert_eq!(kit_value("{\"Act_a\": 0.15,\n}", "Act_a"), Some(0.15));
        assert_eq!(kit_value("{\"Act_a\": 0.15,\n}", "nokit_a"), None);
        assert_eq!(kit_value("{\"Act_a\": garbled,\n}", "Act_a"), None);
        assert_eq!(
            deck_value("x.output(\"M2.c1\", \"Min. endcap = 0.05\")", "M2.c1"),
            Some(0.05)
        );
        assert_eq!(
            deck_value("x.output(\"M2.c1\", \"Min. endcap = wide\")", "M2.c1"),
            None
        );
        assert_eq!(
            deck_value("x.output(\"M2.c1\", \"Min. endcap = 0.05\")", "nokit.a"),
            None
        );
    }

    #[test]
    fn names_are_unique() {
        for (i, a) in ALL.iter().enumerate() {
            assert!(
                ALL[i + 1..].iter().all(|b| b.name != a.name),
                "{} twice",
                a.name
            );
        }
    }
}
