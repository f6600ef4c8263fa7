// Liberty boolean functions

use anyhow::{anyhow, bail, Result};
use std::collections::BTreeSet;
use std::fmt;

/// A parsed Liberty function, three_state or when expression.
///
/// Precedence follows the Liberty reference, from tightest to loosest:
/// not (`!A`, `A'`), xor (`^`), and (`&`, `*`, juxtaposition), or (`|`, `+`).
/// Operators of equal precedence group from the left.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Expr {
    node: Node,
}

#[derive(Debug, Clone, PartialEq, Eq)]
enum Node {
    Constant(bool),
    Variable(String),
    Not(Box<Node>),
    And(Box<Node>, Box<Node>),
    Or(Box<Node>, Box<Node>),
    Xor(Box<Node>, Box<Node>),
}

#[derive(Debug, Clone, PartialEq, Eq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    Quote,
    And,
    Or,
    Xor,
    Open,
    Close,
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr> {
        // split into tokens
        let tokens = tokenize(text).map_err(|error| anyhow!("function \"{text}\": {error}"))?;

        // parse the whole list
        let mut parser = Parser { tokens: &tokens, position: 0 };
        let node = parser
            .or()
            .and_then(|node| match parser.tokens.get(parser.position) {
                None => Ok(node),
                Some(token) => bail!("unexpected {} at token {}", describe(token), parser.position + 1),
            })
            .map_err(|error| anyhow!("function \"{text}\": {error}"))?;
        Ok(Expr { node })
    }

    /// Evaluate every operand, to report an unknown variable even where the other operand already
    /// decides the result.
    pub fn eval(&self, value: &dyn Fn(&str) -> Option<bool>) -> Result<bool> {
        self.node.eval(value)
    }

    pub fn variables(&self) -> BTreeSet<String> {
        let mut names = BTreeSet::new();
        self.node.collect(&mut names);
        names
    }
}

impl Node {
    fn eval(&self, value: &dyn Fn(&str) -> Option<bool>) -> Result<bool> {
        Ok(match self {
            Node::Constant(constant) => *constant,
            Node::Variable(name) => value(name).ok_or_else(|| anyhow!("function variable {name} has no value"))?,
            Node::Not(operand) => !operand.eval(value)?,
            Node::And(left, right) => left.eval(value)? & right.eval(value)?,
            Node::Or(left, right) => left.eval(value)? | right.eval(value)?,
            Node::Xor(left, right) => left.eval(value)? ^ right.eval(value)?,
        })
    }

    fn collect(&self, names: &mut BTreeSet<String>) {
        match self {
            Node::Constant(_) => {}
            Node::Variable(name) => {
                names.insert(name.clone());
            }
            Node::Not(operand) => operand.collect(names),
            Node::And(left, right) | Node::Or(left, right) | Node::Xor(left, right) => {
                left.collect(names);
                right.collect(names);
            }
        }
    }
}

impl fmt::Display for Expr {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{}", self.node)
    }
}

/// Write the tree fully parenthesised, to show the grouping that the parser chose.
impl fmt::Display for Node {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Node::Constant(constant) => write!(formatter, "{}", u8::from(*constant)),
            Node::Variable(name) => write!(formatter, "{name}"),
            Node::Not(operand) => write!(formatter, "!{operand}"),
            Node::And(left, right) => write!(formatter, "({left}&{right})"),
            Node::Or(left, right) => write!(formatter, "({left}|{right})"),
            Node::Xor(left, right) => write!(formatter, "({left}^{right})"),
        }
    }
}

fn describe(token: &Token) -> String {
    match token {
        Token::Name(name) => format!("name {name}"),
        Token::Constant(constant) => format!("constant {}", u8::from(*constant)),
        Token::Not => "'!'".into(),
        Token::Quote => "'''".into(),
        Token::And => "and operator".into(),
        Token::Or => "or operator".into(),
        Token::Xor => "'^'".into(),
        Token::Open => "'('".into(),
        Token::Close => "')'".into(),
    }
}

fn tokenize(text: &str) -> Result<Vec<Token>> {
    let mut tokens = Vec::new();
    let mut characters = text.char_indices().peekable();
    while let Some((start, character)) = characters.next() {
        let token = match character {
            ' ' | '\t' => continue,
            '!' => Token::Not,
            '\'' => Token::Quote,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            // read a name or constant
            'A'..='Z' | 'a'..='z' | '_' | '0'..='9' => {
                let mut end = start + character.len_utf8();
                while let Some(&(at, next)) = characters.peek() {
                    if !(next.is_ascii_alphanumeric() || next == '_') {
                        break;
                    }
                    end = at + next.len_utf8();
                    characters.next();
                }
                match &text[start..end] {
                    "0" => Token::Constant(false),
                    "1" => Token::Constant(true),
                    word if character.is_ascii_digit() => {
                        bail!("'{word}' is neither a pin name nor 0 or 1")
                    }
                    word => Token::Name(word.to_string()),
                }
            }
            other => bail!("unexpected character '{other}'"),
        };
        tokens.push(token);
    }
    if tokens.is_empty() {
        bail!("empty expression");
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: &'a [Token],
    position: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn or(&mut self) -> Result<Node> {
        let mut node = self.and()?;
        while self.peek() == Some(&Token::Or) {
            self.position += 1;
            node = Node::Or(Box::new(node), Box::new(self.and()?));
        }
        Ok(node)
    }

    /// A term that starts right after another one is joined to it by and
    fn and(&mut self) -> Result<Node> {
        let mut node = self.xor()?;
        loop {
            match self.peek() {
                Some(Token::And) => self.position += 1,
                Some(Token::Name(_) | Token::Constant(_) | Token::Not | Token::Open) => {}
                _ => return Ok(node),
            }
            node = Node::And(Box::new(node), Box::new(self.xor()?));
        }
    }

    fn xor(&mut self) -> Result<Node> {
        let mut node = self.not()?;
        while self.peek() == Some(&Token::Xor) {
            self.position += 1;
            node = Node::Xor(Box::new(node), Box::new(self.not()?));
        }
        Ok(node)
    }

    fn not(&mut self) -> Result<Node> {
        // take a prefix not
        if self.peek() == Some(&Token::Not) {
            self.position += 1;
            return Ok(Node::Not(Box::new(self.not()?)));
        }

        // take postfix quotes
        let mut node = self.primary()?;
        while self.peek() == Some(&Token::Quote) {
            self.position += 1;
            node = Node::Not(Box::new(node));
        }
        Ok(node)
    }

    fn primary(&mut self) -> Result<Node> {
        // take the next token
        let position = self.position + 1;
        let Some(token) = self.peek().cloned() else {
            bail!("expression ends where an operand is expected");
        };
        self.position += 1;

        // read an operand
        match token {
            Token::Name(name) => Ok(Node::Variable(name)),
            Token::Constant(constant) => Ok(Node::Constant(constant)),
            Token::Open => {
                let node = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("'(' at token {position} is not closed");
                }
                self.position += 1;
                Ok(node)
            }
            other => bail!("expected an operand at token {position}, found {}", describe(&other)),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn evaluate(text: &str, names: &[&str], bits: u32) -> bool {
        let expr = Expr::parse(text).unwrap();
        let lookup = |name: &str| names.iter().position(|n| *n == name).map(|i| bits >> i & 1 == 1);
        expr.eval(&lookup).unwrap()
    }

    #[test]
    fn mux2_function_over_every_input() {
        // check the variables
        let names = ["A0", "A1", "S"];
        let expr = Expr::parse("(A0&!S) | (A1&S)").unwrap();
        assert_eq!(expr.variables().into_iter().collect::<Vec<_>>(), ["A0", "A1", "S"]);

        // check every input vector
        for bits in 0..8 {
            let (a0, a1, s) = (bits & 1 == 1, bits & 2 == 2, bits & 4 == 4);
            let expected = if s { a1 } else { a0 };
            assert_eq!(evaluate("(A0&!S) | (A1&S)", &names, bits), expected, "A0={a0} A1={a1} S={s}");
        }
        println!("mux2_4 function agrees on 8 input vectors");
    }

    #[test]
    fn a2bb2o_function_over_every_input() {
        // check the variables
        let names = ["A1_N", "A2_N", "B1", "B2"];
        let expr = Expr::parse("(B1&B2) | (!A1_N&!A2_N)").unwrap();
        assert_eq!(expr.variables().into_iter().collect::<Vec<_>>(), ["A1_N", "A2_N", "B1", "B2"]);

        // check every input vector
        for bits in 0..16 {
            let [a1_n, a2_n, b1, b2] = [0, 1, 2, 3].map(|i| bits >> i & 1 == 1);
            let expected = (b1 && b2) || (!a1_n && !a2_n);
            assert_eq!(evaluate("(B1&B2) | (!A1_N&!A2_N)", &names, bits), expected, "bits {bits:04b}");
        }
        println!("a2bb2o_1 function agrees on 16 input vectors");
    }

    #[test]
    fn precedence_and_operator_spellings() {
        let cases = [
            ("A | B & C", "(A|(B&C))"),
            ("A & B | C", "((A&B)|C)"),
            ("A & B ^ C", "(A&(B^C))"),
            ("A ^ B & C", "((A^B)&C)"),
            ("A + B * C", "(A|(B&C))"),
            ("A B + C", "((A&B)|C)"),
            ("A B ^ C", "(A&(B^C))"),
            ("!A ^ B", "(!A^B)"),
            ("A' B", "(!A&B)"),
            ("(A+B)'", "!(A|B)"),
            ("A''", "!!A"),
            ("!(A B)", "!(A&B)"),
            ("A ^ B ^ C", "((A^B)^C)"),
            ("A!B", "(A&!B)"),
            ("A (B | C)", "(A&(B|C))"),
            ("1 & A | 0", "((1&A)|0)"),
        ];
        for (text, grouping) in cases {
            println!("parse {text}");
            assert_eq!(Expr::parse(text).unwrap().to_string(), grouping, "{text}");
        }
    }

    #[test]
    fn precedence_changes_the_value() {
        println!("precedence changes the value");
        // Bit 0 is A, bit 1 is B and bit 2 is C.
        let names = ["A", "B", "C"];
        assert!(!evaluate("A & B ^ C", &names, 0b100));
        assert!(evaluate("(A & B) ^ C", &names, 0b100));
        assert!(evaluate("A | B & C", &names, 0b001));
        assert!(!evaluate("(A | B) & C", &names, 0b001));
        assert!(!evaluate("!A & B", &names, 0b001));
        assert!(evaluate("!(A & B)", &names, 0b001));
    }

    #[test]
    fn garbled_expressions_fail() {
        for text in ["", "A &", "(A | B", "A | B)", "A $ B", "2", "A | | B", "!", "A ^", "12A"] {
            let error = Expr::parse(text).unwrap_err().to_string();
            println!("{text:?}: {error}");
            assert!(error.starts_with(&format!("function \"{text}\"")), "{error}");
        }
    }

    #[test]
    fn unknown_variable_fails() {
        println!("unknown variable fails");
        let expr = Expr::parse("A & B").unwrap();
        let error = expr.eval(&|name| (name == "A").then_some(false)).unwrap_err().to_string();
        assert!(error.contains("variable B"), "{error}");
    }
}
