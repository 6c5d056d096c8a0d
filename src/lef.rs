// ============================================================================
// lef.rs : block structure and numbers of LEF files
// ============================================================================

// Blocks closed by END and their name
const NAMED: [&str; 7] = ["MACRO", "PIN", "SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE"];

// Blocks closed by END and their own keyword
const KEYWORDS: [&str; 2] = ["UNITS", "PROPERTYDEFINITIONS"];

// Blocks closed by a bare END
const ANONYMOUS: [&str; 2] = ["PORT", "OBS"];

/// The words of a line before its comment.
pub fn words(line: &str) -> Vec<&str> {
    let code = line.split('#').next().unwrap_or("");
    code.split_whitespace().collect()
}

/// A LEF number. Rust reads NaN and inf as numbers, and no LEF value is
/// either, so both are refused here.
pub fn number(word: &str, file: &str, line: usize) -> Result<f64, String> {
    word.parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())
        .ok_or_else(|| format!("{file}:{line}: {word} is not a number"))
}

struct Open {
    keyword: String,
    name: Option<String>,
    line: usize,
}

impl Open {
    fn label(&self) -> String {
        match &self.name {
            Some(name) if *name != self.keyword => format!("{} {name}", self.keyword),
            _ => self.keyword.clone(),
        }
    }

    fn unclosed(&self, file: &str, closing: &str) -> String {
        let end = match &self.name {
            Some(name) => format!("END {name}"),
            None => "END".to_string(),
        };
        format!("{file}:{}: {} has no {end}{closing}", self.line, self.label())
    }
}

/// Checks that every MACRO, PIN, SITE, LAYER, VIA, PORT and OBS of a LEF is
/// closed by its own END. A file cut off inside a block, or an END that
/// closes another block than the last one opened, fails with the line of
/// the block left open. Keywords are read in any case, as the kit writes
/// `Via`.
pub fn check_blocks(text: &str, file: &str) -> Result<(), String> {
    let mut open: Vec<Open> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let words = words(line);
        let Some(first) = words.first() else { continue };
        let keyword = first.to_ascii_uppercase();
        let statement = line.split('#').next().unwrap_or("").contains(';');
        if keyword == "END" {
            match (words.get(1), open.last()) {
                (None, Some(top)) if top.name.is_none() => {
                    open.pop();
                }
                (None, Some(top)) => return Err(top.unclosed(file, &format!(" before the bare END of line {number}"))),
                (None, None) => return Err(format!("{file}:{number}: END outside any block")),
                (Some(name), None) if name.eq_ignore_ascii_case("LIBRARY") => return Ok(()),
                (Some(name), None) => return Err(format!("{file}:{number}: END {name} outside any block")),
                (Some(name), Some(top)) if top.name.as_deref() == Some(*name) => {
                    open.pop();
                }
                (Some(name), Some(top)) => return Err(top.unclosed(file, &format!(" before END {name} on line {number}"))),
            }
        } else if statement {
            continue;
        } else if NAMED.contains(&keyword.as_str()) && words.len() >= 2 {
            open.push(Open { keyword, name: Some(words[1].to_string()), line: number });
        } else if KEYWORDS.contains(&keyword.as_str()) && words.len() == 1 {
            open.push(Open { name: Some(first.to_string()), keyword, line: number });
        } else if ANONYMOUS.contains(&keyword.as_str()) && words.len() == 1 {
            open.push(Open { keyword, name: None, line: number });
        }
    }
    match open.last() {
        Some(top) => Err(top.unclosed(file, "")),
        None => Ok(()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_must_be_finite() {
        assert_eq!(number("1.440", "f", 3), Ok(1.44));
        assert_eq!(number("-0.150", "f", 3), Ok(-0.15));
        for word in ["NaN", "nan", "inf", "-inf", "infinity", "1e999", "1.4.4", "six"] {
            assert_eq!(number(word, "f", 3), Err(format!("f:3: {word} is not a number")), "{word}");
        }
    }

    #[test]
    fn every_block_needs_its_own_end() {
        let good = "MACRO x\n  SIZE 1 BY 2 ;\n  PIN A\n    PORT\n      LAYER Metal1 ;\n    END\n  END A\n  OBS\n  END\nEND x\nEND LIBRARY\n";
        assert_eq!(check_blocks(good, "f"), Ok(()));
        let cut = good.replace("END x\nEND LIBRARY\n", "");
        assert_eq!(check_blocks(&cut, "f"), Err("f:1: MACRO x has no END x".to_string()));
        let port = good.replace("    END\n  END A\n", "  END A\n");
        assert_eq!(check_blocks(&port, "f"), Err("f:4: PORT has no END before END A on line 6".to_string()));
        let pin = good.replace("  END A\n", "");
        assert_eq!(check_blocks(&pin, "f"), Err("f:3: PIN A has no END A before END x on line 9".to_string()));
        let bare = "MACRO x\n  PIN A\n  END\nEND x\n";
        assert_eq!(check_blocks(bare, "f"), Err("f:2: PIN A has no END A before the bare END of line 3".to_string()));
        let library = good.replace("END x\nEND LIBRARY", "END LIBRARY");
        assert_eq!(check_blocks(&library, "f"), Err("f:1: MACRO x has no END x before END LIBRARY on line 10".to_string()));
        assert!(check_blocks("Via Via1_XY DEFAULT\n  LAYER Metal1 ;\nEND Via1_XY\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n", "f").is_ok());
        assert!(check_blocks("END x\n", "f").unwrap_err().contains("f:1: END x outside any block"));
    }
}
