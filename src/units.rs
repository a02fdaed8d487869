//! SPICE-style values with a checked unit: `5k`, `5p`, `40u`, `0.5um`, `5kohm`.
//! After the scale only the quantity's own unit may follow, and anything else is an error,
//! so that `5kF` is never read as a resistance. A bare `M` is refused, because SPICE reads it
//! as milli and most people mean mega (`meg`). The typed quantities below also read their own
//! engineering form back (`5 kohm`, `25 MHz`), where an `M` directly before the unit is mega.

use std::fmt;

use anyhow::{bail, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Quantity {
    Length,
    Resistance,
    Capacitance,
    Current,
    Voltage,
    Conductance,
    Frequency,
}

impl Quantity {
    fn units(self) -> &'static [&'static str] {
        match self {
            Quantity::Length => &["m"],
            Quantity::Resistance => &["ohm", "ohms"],
            Quantity::Capacitance => &["f"],
            Quantity::Current => &["a"],
            Quantity::Voltage => &["v"],
            Quantity::Conductance => &["s"],
            Quantity::Frequency => &["hz"],
        }
    }

    /// The units as a message shows them
    fn written(self) -> &'static str {
        match self {
            Quantity::Length => "m",
            Quantity::Resistance => "ohm",
            Quantity::Capacitance => "F",
            Quantity::Current => "A",
            Quantity::Voltage => "V",
            Quantity::Conductance => "S",
            Quantity::Frequency => "Hz",
        }
    }

    fn name(self) -> &'static str {
        match self {
            Quantity::Length => "length",
            Quantity::Resistance => "resistance",
            Quantity::Capacitance => "capacitance",
            Quantity::Current => "current",
            Quantity::Voltage => "voltage",
            Quantity::Conductance => "conductance",
            Quantity::Frequency => "frequency",
        }
    }
}

/// A length in metres, parsed from a flag such as `--w 5u`.
#[derive(Clone, Copy, Debug, PartialEq, PartialOrd)]
pub struct Length(pub f64);

impl Length {
    /// Rounded to whole nanometres, the database unit.
    pub fn nm(self) -> i64 {
        (self.0 * 1e9).round() as i64
    }
}

impl std::str::FromStr for Length {
    type Err = String;
    fn from_str(text: &str) -> Result<Self, String> {
        parse(text, Quantity::Length).map(Length).map_err(|e| e.to_string())
    }
}

impl fmt::Display for Length {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}u", crate::geom::um(self.nm()))
    }
}

macro_rules! quantity {
    ($(#[$doc:meta])* $name:ident, $quantity:ident, $unit:literal) => {
        $(#[$doc])*
        #[derive(Clone, Copy, Debug, PartialEq, PartialOrd, serde::Serialize, serde::Deserialize)]
        #[serde(transparent)]
        pub struct $name(pub f64);

        impl std::str::FromStr for $name {
            type Err = String;
            fn from_str(text: &str) -> Result<Self, String> {
                parse_typed(text, Quantity::$quantity).map($name)
            }
        }

        impl fmt::Display for $name {
            fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
                f.write_str(&engineering(self.0, $unit))
            }
        }
    };
}

quantity!(
    /// A resistance in ohms.
    Resistance, Resistance, "ohm"
);
quantity!(
    /// A capacitance in farads.
    Capacitance, Capacitance, "F"
);
quantity!(
    /// A current in amperes.
    Current, Current, "A"
);
quantity!(
    /// A voltage in volts.
    Voltage, Voltage, "V"
);
quantity!(
    /// A conductance in siemens.
    Conductance, Conductance, "S"
);
quantity!(
    /// A frequency in hertz.
    Frequency, Frequency, "Hz"
);

/// `parse` after the space between number and unit is dropped, so that `5 kohm` reads as
/// `Display` writes it. A capital M stays refused, also before a unit (`25 MHz`), because
/// SPICE reads it as milli.
fn parse_typed(text: &str, quantity: Quantity) -> Result<f64, String> {
    let text = text.trim();
    let (number, rest) = text.split_at(number_end(text));
    let unit = rest.trim_start();
    let rest = if !number.is_empty() && unit.starts_with(|c: char| c.is_ascii_alphabetic()) { unit } else { rest };
    let joined = format!("{number}{rest}");

    // Errors quote what the user wrote
    parse(&joined, quantity).map_err(|e| e.to_string().replacen(&format!("'{joined}'"), &format!("'{text}'"), 1))
}

const PREFIXES: [&str; 10] = ["f", "p", "n", "u", "m", "", "k", "M", "G", "T"];

/// Three significant digits with the prefix of a power of 1000, trailing zeros dropped: `133 uA`.
fn engineering(value: f64, unit: &str) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value} {unit}");
    }

    // Rounded once, in the decimal text, so that 999.7 becomes 1 k and not 1000
    let text = format!("{value:.2e}");
    let (mantissa, exponent) = text.split_once('e').expect("exponent form");
    let exponent: i32 = exponent.parse().expect("integer exponent");
    let (sign, mantissa) = match mantissa.strip_prefix('-') {
        Some(magnitude) => ("-", magnitude),
        None => ("", mantissa),
    };
    let digits: String = mantissa.chars().filter(|c| *c != '.').collect();

    // A bare unit that is also a scale letter (F) would be read back as femto
    let mut power = (exponent.div_euclid(3) * 3).clamp(-15, 12);
    if power == 0 && SCALES.iter().any(|(scale, _)| scale.eq_ignore_ascii_case(unit)) {
        power = -3;
    }

    let point = exponent - power + 1;
    let (whole, fraction) = if point <= 0 {
        ("0".to_string(), "0".repeat(point.unsigned_abs() as usize) + &digits)
    } else if point as usize >= digits.len() {
        (digits.clone() + &"0".repeat(point as usize - digits.len()), String::new())
    } else {
        (digits[..point as usize].to_string(), digits[point as usize..].to_string())
    };
    let fraction = fraction.trim_end_matches('0');
    let prefix = PREFIXES[((power + 15) / 3) as usize];
    if fraction.is_empty() {
        format!("{sign}{whole} {prefix}{unit}")
    } else {
        format!("{sign}{whole}.{fraction} {prefix}{unit}")
    }
}

const SCALES: [(&str, f64); 9] = [
    ("meg", 1e6),
    ("f", 1e-15),
    ("p", 1e-12),
    ("n", 1e-9),
    ("u", 1e-6),
    ("m", 1e-3),
    ("k", 1e3),
    ("g", 1e9),
    ("t", 1e12),
];

/// Parses a value of the given quantity into base SI units.
pub fn parse(text: &str, quantity: Quantity) -> Result<f64> {
    let text = text.trim();
    let (number, rest) = text.split_at(number_end(text));
    let value: f64 = match number.parse() {
        Ok(v) => v,
        Err(_) => bail!("'{text}' is not a {}: no number at its start", quantity.name()),
    };
    if !value.is_finite() {
        bail!("'{text}' is not a finite {}", quantity.name());
    }
    if rest.starts_with('M') && !rest.to_ascii_lowercase().starts_with("meg") {
        bail!("'{text}' is ambiguous: write 'meg' for mega or 'm' for milli");
    }
    let lower = rest.to_ascii_lowercase();
    let mut scale = 1.0;
    let mut unit = lower.as_str();
    for (prefix, factor) in SCALES {
        if let Some(after) = lower.strip_prefix(prefix) {
            scale = factor;
            unit = after;
            break;
        }
    }
    // A lone letter that is both a scale and a unit (5f, 5m) is the scale, as in SPICE
    if !unit.is_empty() && !quantity.units().contains(&unit) {
        bail!(
            "'{text}' is not a {}: after the number only a scale (f p n u m k meg g t) and {} may follow",
            quantity.name(),
            quantity.written()
        );
    }
    Ok(value * scale)
}

fn number_end(text: &str) -> usize {
    let split = text
        .char_indices()
        .find(|&(i, c)| !(c.is_ascii_digit() || c == '.' || ((c == '-' || c == '+') && i == 0)))
        .map(|(i, _)| i)
        .unwrap_or(text.len());
    // An exponent belongs to the number: 1e-6, 2.5E3
    exponent_end(text, split)
}

fn exponent_end(text: &str, split: usize) -> usize {
    let bytes = text.as_bytes();
    if split < bytes.len() && (bytes[split] == b'e' || bytes[split] == b'E') {
        let mut i = split + 1;
        if i < bytes.len() && (bytes[i] == b'-' || bytes[i] == b'+') {
            i += 1;
        }
        let digits = bytes[i..].iter().take_while(|b| b.is_ascii_digit()).count();
        if digits > 0 {
            return i + digits;
        }
    }
    split
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs().max(1e-30)
    }

    #[test]
    fn scales_and_units() {
        assert!(close(parse("5u", Quantity::Length).unwrap(), 5e-6));
        assert!(close(parse("0.5um", Quantity::Length).unwrap(), 0.5e-6));
        assert!(close(parse("5k", Quantity::Resistance).unwrap(), 5e3));
        assert!(close(parse("5kohm", Quantity::Resistance).unwrap(), 5e3));
        assert!(close(parse("5p", Quantity::Capacitance).unwrap(), 5e-12));
        assert!(close(parse("5pF", Quantity::Capacitance).unwrap(), 5e-12));
        assert!(close(parse("40u", Quantity::Current).unwrap(), 40e-6));
        assert!(close(parse("2meg", Quantity::Resistance).unwrap(), 2e6));
        assert!(close(parse("1e-6", Quantity::Length).unwrap(), 1e-6));
        assert!(close(parse("3.3v", Quantity::Voltage).unwrap(), 3.3));
        assert!(close(parse("5ohm", Quantity::Resistance).unwrap(), 5.0));
    }

    #[test]
    fn wrong_unit_after_the_scale_is_refused() {
        assert!(parse("5kF", Quantity::Resistance).is_err());
        assert!(parse("5kohm", Quantity::Capacitance).is_err());
        assert!(parse("5x", Quantity::Length).is_err());
        assert!(parse("5ux", Quantity::Length).is_err());
    }

    #[test]
    fn bare_capital_m_is_ambiguous() {
        let err = parse("5M", Quantity::Resistance).unwrap_err().to_string();
        assert!(err.contains("ambiguous"), "{err}");
        assert!(parse("5Meg", Quantity::Resistance).is_ok());
    }

    #[test]
    fn garbled_numbers_are_refused() {
        for text in ["", "u", "x5u", "--5u", "5..0u", "nan", "inf"] {
            assert!(parse(text, Quantity::Length).is_err(), "{text}");
        }
    }

    #[test]
    fn typed_quantities_take_scales_and_their_own_unit() {
        assert!(close("5k".parse::<Resistance>().unwrap().0, 5e3));
        assert!(close("5kohm".parse::<Resistance>().unwrap().0, 5e3));
        assert!(close("5 kohm".parse::<Resistance>().unwrap().0, 5e3));
        assert!(close("5p".parse::<Capacitance>().unwrap().0, 5e-12));
        assert!(close("5pF".parse::<Capacitance>().unwrap().0, 5e-12));
        assert!(close("40u".parse::<Current>().unwrap().0, 40e-6));
        assert!(close("40uA".parse::<Current>().unwrap().0, 40e-6));
        assert!(close("850m".parse::<Voltage>().unwrap().0, 0.85));
        assert!(close("3.3V".parse::<Voltage>().unwrap().0, 3.3));
        assert!(close("3m".parse::<Conductance>().unwrap().0, 3e-3));
        assert!(close("3mS".parse::<Conductance>().unwrap().0, 3e-3));
        assert!(close("25meg".parse::<Frequency>().unwrap().0, 25e6));
        assert!(close("25megHz".parse::<Frequency>().unwrap().0, 25e6));
        assert!(close("100kHz".parse::<Frequency>().unwrap().0, 100e3));
    }

    #[test]
    fn typed_quantities_refuse_another_unit() {
        assert!("5kohm".parse::<Capacitance>().is_err());
        assert!("5pF".parse::<Resistance>().is_err());
        assert!("40uA".parse::<Voltage>().is_err());
        assert!("3.3V".parse::<Current>().is_err());
        assert!("25MHz".parse::<Conductance>().is_err());
        assert!("3mS".parse::<Frequency>().is_err());
        assert!("5 k ohm".parse::<Resistance>().is_err());
        assert!("5 5k".parse::<Resistance>().is_err());
        let err = "5pF".parse::<Resistance>().unwrap_err();
        assert!(err.contains("'5pF' is not a resistance"), "{err}");
    }

    #[test]
    fn typed_quantities_refuse_bare_capital_m() {
        assert!("5M".parse::<Resistance>().unwrap_err().contains("ambiguous"));
        assert!("5M".parse::<Capacitance>().is_err());
        assert!("5M".parse::<Current>().is_err());
        assert!("5M".parse::<Voltage>().is_err());
        assert!("5M".parse::<Conductance>().is_err());
        assert!("5M".parse::<Frequency>().is_err());
        assert!("5 M".parse::<Resistance>().is_err());
        assert!("5MF".parse::<Resistance>().is_err());
        // also before the quantity's own unit, where SPICE reads milliohm
        assert!("2 Mohm".parse::<Resistance>().unwrap_err().contains("ambiguous"));
        assert!("25MHz".parse::<Frequency>().unwrap_err().contains("ambiguous"));
    }

    #[test]
    fn display_is_engineering_form() {
        assert_eq!(Resistance(5e3).to_string(), "5 kohm");
        assert_eq!(Resistance(50.0).to_string(), "50 ohm");
        assert_eq!(Capacitance(5e-12).to_string(), "5 pF");
        assert_eq!(Current(40e-6).to_string(), "40 uA");
        assert_eq!(Current(40e-6 / 0.3).to_string(), "133 uA");
        assert_eq!(Frequency(25e6).to_string(), "25 MHz");
        assert_eq!(Frequency(43.68e6).to_string(), "43.7 MHz");
        assert_eq!(Conductance(3e-3).to_string(), "3 mS");
        assert_eq!(Voltage(0.85).to_string(), "850 mV");
        assert_eq!(Voltage(-1.25).to_string(), "-1.25 V");
        assert_eq!(Resistance(999.7).to_string(), "1 kohm");
        assert_eq!(Capacitance(2.0).to_string(), "2000 mF");
        assert_eq!(Capacitance(1e-18).to_string(), "0.001 fF");
    }

    #[test]
    fn display_reads_back_within_half_a_percent() {
        fn near(a: f64, b: f64) -> bool {
            (a - b).abs() <= 5e-3 * b.abs()
        }
        // mega is shown as M, which only a reader takes back
        for value in [1.0, 12.34, 999.7, 5e3, 5.3e3, 123.456e3] {
            assert!(near(Resistance(value).to_string().parse::<Resistance>().unwrap().0, value), "{value}");
        }
        for value in [1e-15, 0.5e-12, 5e-12, 11e-12, 1.234e-9, 2.0] {
            assert!(near(Capacitance(value).to_string().parse::<Capacitance>().unwrap().0, value), "{value}");
        }
        for value in [40e-6, 133.333e-6, 1.6e-3, -20e-6] {
            assert!(near(Current(value).to_string().parse::<Current>().unwrap().0, value), "{value}");
        }
        for value in [0.85, 3.3, 12.5e-3] {
            assert!(near(Voltage(value).to_string().parse::<Voltage>().unwrap().0, value), "{value}");
        }
        for value in [3e-3, 125e-6, 1.0] {
            assert!(near(Conductance(value).to_string().parse::<Conductance>().unwrap().0, value), "{value}");
        }
        for value in [100e3, 1.5e9, 100e9] {
            assert!(near(Frequency(value).to_string().parse::<Frequency>().unwrap().0, value), "{value}");
        }
        assert!(Frequency(25e6).to_string().parse::<Frequency>().is_err());
    }

    #[test]
    fn typed_quantities_serialise_as_bare_numbers() {
        assert_eq!(serde_json::to_string(&Resistance(5e3)).unwrap(), "5000.0");
        assert_eq!(serde_json::from_str::<Capacitance>("5e-12").unwrap(), Capacitance(5e-12));
    }

    #[test]
    fn lengths_round_to_nanometres() {
        let l: Length = "0.5u".parse().unwrap();
        assert_eq!(l.nm(), 500);
        assert!("5x".parse::<Length>().is_err());
    }
}
