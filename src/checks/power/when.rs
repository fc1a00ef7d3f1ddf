use anyhow::{anyhow, bail, Result};
use std::collections::BTreeSet;

/// A Liberty Boolean expression, as used by `when`, `function`, `clear` and
/// the like.
#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Constant(bool),
    Pin(String),
    Not(Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
    And(Vec<Expr>),
    Or(Vec<Expr>),
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Operator(char),
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let mut out = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_ascii_whitespace() {
            chars.next();
        } else if c.is_ascii_alphanumeric() || c == '_' {
            let mut name = String::new();
            while let Some(&c) = chars.peek() {
                if c.is_ascii_alphanumeric() || c == '_' {
                    name.push(c);
                    chars.next();
                } else {
                    break;
                }
            }
            out.push(Token::Name(name));
        } else if "!'&*|+^()".contains(c) {
            out.push(Token::Operator(c));
            chars.next();
        } else {
            bail!("`{text}`: {c:?} is no Liberty operator");
        }
    }
    Ok(out)
}

struct Parser {
    tokens: Vec<Token>,
    position: usize,
}

// inversion binds first, then XOR, then AND (&, * or a space), then OR (| or +)
impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn next_is(&self, operator: char) -> bool {
        self.peek() == Some(&Token::Operator(operator))
    }

    fn or(&mut self) -> Result<Expr> {
        let mut terms = vec![self.and()?];
        while self.next_is('|') || self.next_is('+') {
            self.position += 1;
            terms.push(self.and()?);
        }
        Ok(if terms.len() == 1 { terms.remove(0) } else { Expr::Or(terms) })
    }

    fn starts_factor(&self) -> bool {
        matches!(self.peek(), Some(Token::Name(_)) | Some(Token::Operator('!')) | Some(Token::Operator('(')))
    }

    fn and(&mut self) -> Result<Expr> {
        let mut terms = vec![self.xor()?];
        loop {
            if self.next_is('&') || self.next_is('*') {
                self.position += 1;
            } else if !self.starts_factor() {
                break;
            }
            terms.push(self.xor()?);
        }
        Ok(if terms.len() == 1 { terms.remove(0) } else { Expr::And(terms) })
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while self.next_is('^') {
            self.position += 1;
            let right = self.unary()?;
            left = Expr::Xor(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        if self.next_is('!') {
            self.position += 1;
            return Ok(Expr::Not(Box::new(self.unary()?)));
        }
        let mut factor = match self.tokens.get(self.position).cloned() {
            Some(Token::Name(name)) => {
                self.position += 1;
                match name.as_str() {
                    "0" => Expr::Constant(false),
                    "1" => Expr::Constant(true),
                    _ if name.starts_with(|c: char| c.is_ascii_digit()) => bail!("{name} is neither a pin nor 0 or 1"),
                    _ => Expr::Pin(name),
                }
            }
            Some(Token::Operator('(')) => {
                self.position += 1;
                let inner = self.or()?;
                if !self.next_is(')') {
                    bail!("a parenthesis is not closed");
                }
                self.position += 1;
                inner
            }
            Some(Token::Operator(c)) => bail!("{c:?} where a pin was expected"),
            None => bail!("the expression ends where a pin was expected"),
        };
        while self.next_is('\'') {
            self.position += 1;
            factor = Expr::Not(Box::new(factor));
        }
        Ok(factor)
    }
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr> {
        let mut parser = Parser { tokens: tokens(text)?, position: 0 };
        let expr = parser.or().map_err(|e| anyhow!("`{text}`: {e}"))?;
        if parser.position != parser.tokens.len() {
            bail!("`{text}`: text left after the expression");
        }
        Ok(expr)
    }

    pub fn pins(&self) -> BTreeSet<String> {
        let mut out = BTreeSet::new();
        self.collect(&mut out);
        out
    }

    fn collect(&self, out: &mut BTreeSet<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Pin(name) => {
                out.insert(name.clone());
            }
            Expr::Not(inner) => inner.collect(out),
            Expr::Xor(left, right) => {
                left.collect(out);
                right.collect(out);
            }
            Expr::And(terms) | Expr::Or(terms) => terms.iter().for_each(|t| t.collect(out)),
        }
    }

    /// The value under `level`, which names every pin it knows; an unknown
    /// pin is an error.
    pub fn eval(&self, level: &dyn Fn(&str) -> Option<bool>) -> Result<bool> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Pin(name) => level(name).ok_or_else(|| anyhow!("{name} is no pin of the cell"))?,
            Expr::Not(inner) => !inner.eval(level)?,
            Expr::Xor(left, right) => left.eval(level)? ^ right.eval(level)?,
            Expr::And(terms) => {
                let mut all = true;
                for term in terms {
                    all &= term.eval(level)?;
                }
                all
            }
            Expr::Or(terms) => {
                let mut any = false;
                for term in terms {
                    any |= term.eval(level)?;
                }
                any
            }
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn eval(text: &str, high: &[&str]) -> Result<bool> {
        let known = ["A", "B", "C", "Q", "Q_N"];
        Expr::parse(text)?.eval(&|name| known.contains(&name).then(|| high.contains(&name)))
    }

    #[test]
    fn both_spellings_of_every_operator() {
        assert!(eval("!A&B&!C", &["B"]).unwrap());
        assert!(eval("(A' * B * C')", &["B"]).unwrap());
        assert!(!eval("(!A * B * !C)", &["A", "B"]).unwrap());
        assert!(eval("A | B", &["B"]).unwrap());
        assert!(eval("A + B", &["A"]).unwrap());
        assert!(!eval("A + B", &[]).unwrap());
        assert!(eval("A ^ B", &["A"]).unwrap());
        assert!(!eval("A ^ B", &["A", "B"]).unwrap());
        assert!(eval("A B", &["A", "B"]).unwrap());
        assert!(!eval("A B", &["A"]).unwrap());
        assert!(eval("1", &[]).unwrap() && !eval("0", &[]).unwrap());
    }

    #[test]
    fn inversion_then_xor_then_and_then_or() {
        // A | B & C is A | (B & C)
        assert!(eval("A | B & C", &["A"]).unwrap());
        assert!(!eval("(A | B) & C", &["A"]).unwrap());
        // A & B ^ C is A & (B ^ C)
        assert!(eval("A & B ^ C", &["A", "C"]).unwrap());
        assert!(!eval("A & B ^ C", &["C"]).unwrap());
        assert!(eval("!A ^ B", &[]).unwrap());
        assert_eq!(Expr::parse("!A&Q_N").unwrap().pins().into_iter().collect::<Vec<_>>(), vec!["A", "Q_N"]);
    }

    #[test]
    fn garbled_expressions_fail() {
        for text in ["(!A * B", "!A ** B", "A &", "A & )", "A # B", "", "A B)", "2", "!"] {
            assert!(Expr::parse(text).is_err(), "{text}");
        }
        assert!(eval("!A * RESETB", &[]).is_err());
    }
}
