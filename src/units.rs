//! SPICE-style values with a checked unit: `5k`, `5p`, `40u`, `0.5um`, `5kohm`.
//! After the scale only the quantity's own unit may follow, and anything else is an error,
//! so that `5kF` is never read as a resistance. A bare `M` is refused, because SPICE reads it
//! as milli and most people mean mega (`meg`).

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
    let split = text
        .char_indices()
        .find(|&(i, c)| !(c.is_ascii_digit() || c == '.' || ((c == '-' || c == '+') && i == 0)))
        .map(|(i, _)| i)
        .unwrap_or(text.len());
    // An exponent belongs to the number: 1e-6, 2.5E3
    let split = exponent_end(text, split);
    let (number, rest) = text.split_at(split);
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
            quantity.units().join(" or ")
        );
    }
    Ok(value * scale)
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
    fn lengths_round_to_nanometres() {
        let l: Length = "0.5u".parse().unwrap();
        assert_eq!(l.nm(), 500);
        assert!("5x".parse::<Length>().is_err());
    }
}
