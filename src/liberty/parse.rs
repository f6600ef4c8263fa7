// Liberty lexer and group parser

use anyhow::{anyhow, bail, Result};
use std::borrow::Cow;

// Lexer

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Kind {
    Word,
    Quoted,
    Punct(u8),
}

#[derive(Debug, Clone)]
pub(crate) struct Token<'a> {
    kind: Kind,
    pub(crate) text: Cow<'a, str>,
    pub(crate) line: usize,
}

impl Token<'_> {
    pub(crate) fn describe(&self) -> String {
        match self.kind {
            Kind::Punct(byte) => format!("'{}'", byte as char),
            Kind::Quoted => format!("\"{}\"", self.text),
            Kind::Word => format!("'{}'", self.text),
        }
    }
}

struct Lexer<'a> {
    text: &'a str,
    position: usize,
    line: usize,
    peeked: Option<Token<'a>>,
}

fn is_punct(byte: u8) -> bool {
    matches!(byte, b'{' | b'}' | b'(' | b')' | b':' | b';' | b',')
}

impl<'a> Lexer<'a> {
    fn new(text: &'a str) -> Self {
        Lexer { text, position: 0, line: 1, peeked: None }
    }

    fn peek(&mut self) -> Result<Option<&Token<'a>>> {
        if self.peeked.is_none() {
            self.peeked = self.scan()?;
        }
        Ok(self.peeked.as_ref())
    }

    fn next(&mut self) -> Result<Option<Token<'a>>> {
        match self.peeked.take() {
            Some(token) => Ok(Some(token)),
            None => self.scan(),
        }
    }

    /// Take the next token, which must exist. `within` names the construct for the end-of-file
    /// message.
    fn expect_any(&mut self, within: &str) -> Result<Token<'a>> {
        self.next()?.ok_or_else(|| anyhow!("line {}: file ends inside {within}", self.line))
    }

    fn expect_punct(&mut self, byte: u8, within: &str) -> Result<Token<'a>> {
        let token = self.expect_any(within)?;
        if token.kind != Kind::Punct(byte) {
            bail!("line {}: expected '{}' in {within}, found {}", token.line, byte as char, token.describe());
        }
        Ok(token)
    }

    fn skip_punct(&mut self, byte: u8) -> Result<()> {
        if matches!(self.peek()?, Some(token) if token.kind == Kind::Punct(byte)) {
            self.next()?;
        }
        Ok(())
    }

    fn scan(&mut self) -> Result<Option<Token<'a>>> {
        let bytes = self.text.as_bytes();

        // skip blanks, comments and continuations
        loop {
            let Some(&byte) = bytes.get(self.position) else {
                return Ok(None);
            };
            match byte {
                b'\n' => {
                    self.line += 1;
                    self.position += 1;
                }
                b' ' | b'\t' | b'\r' => self.position += 1,
                b'\\' => {
                    let rest = &bytes[self.position + 1..];
                    let blanks = rest.iter().take_while(|b| matches!(b, b' ' | b'\t' | b'\r')).count();
                    if rest.get(blanks) != Some(&b'\n') {
                        bail!("line {}: stray backslash", self.line);
                    }
                    self.position += blanks + 2;
                    self.line += 1;
                }
                b'/' if bytes.get(self.position + 1) == Some(&b'*') => {
                    let start = self.line;
                    let Some(length) = self.text[self.position + 2..].find("*/") else {
                        bail!("line {start}: comment is never closed");
                    };
                    let body = &self.text[self.position..self.position + length + 4];
                    self.line += body.bytes().filter(|&b| b == b'\n').count();
                    self.position += length + 4;
                }
                _ => break,
            }
        }

        let line = self.line;
        let start = self.position;
        let byte = bytes[start];

        // read punctuation
        if is_punct(byte) {
            self.position += 1;
            return Ok(Some(Token { kind: Kind::Punct(byte), text: Cow::Borrowed(""), line }));
        }

        // read a quoted string
        if byte == b'"' {
            let Some(length) = self.text[start + 1..].find('"') else {
                bail!("line {line}: quoted string is never closed");
            };
            let body = &self.text[start + 1..start + 1 + length];
            self.position = start + length + 2;
            self.line += body.bytes().filter(|&b| b == b'\n').count();
            let text = if body.contains('\\') { Cow::Owned(join_continuations(body)) } else { Cow::Borrowed(body) };
            return Ok(Some(Token { kind: Kind::Quoted, text, line }));
        }

        // read a bare word
        let length = bytes[start..]
            .iter()
            .take_while(|&&b| !(b.is_ascii_whitespace() || is_punct(b) || b == b'"' || b == b'\\'))
            .count();
        self.position += length;
        Ok(Some(Token { kind: Kind::Word, text: Cow::Borrowed(&self.text[start..start + length]), line }))
    }
}

fn join_continuations(body: &str) -> String {
    let mut joined = String::with_capacity(body.len());
    let mut rest = body;
    // drop each backslash-newline
    while let Some(at) = rest.find('\\') {
        let after = &rest[at + 1..];
        let blanks = after.len() - after.trim_start_matches([' ', '\t', '\r']).len();
        if after[blanks..].starts_with('\n') {
            joined.push_str(&rest[..at]);
            rest = after[blanks + 1..].trim_start_matches([' ', '\t']);
        } else {
            joined.push_str(&rest[..=at]);
            rest = after;
        }
    }
    joined.push_str(rest);
    joined
}

// Syntax tree

#[derive(Debug)]
pub(crate) struct Attribute<'a> {
    pub(crate) name: Cow<'a, str>,
    pub(crate) values: Vec<Token<'a>>,
    pub(crate) line: usize,
}

#[derive(Debug)]
pub(crate) struct Group<'a> {
    pub(crate) kind: Cow<'a, str>,
    arguments: Vec<Token<'a>>,
    pub(crate) line: usize,
    pub(crate) simple: Vec<Attribute<'a>>,
    pub(crate) complex: Vec<Attribute<'a>>,
    pub(crate) groups: Vec<Group<'a>>,
}

/// Parse the single library group. Cell groups that `keep_cell` turns down by name are checked
/// for syntax and then dropped to keep the tree small. A cell group without a name is kept, so the
/// reader refuses it.
pub(crate) fn parse_library<'a>(text: &'a str, keep_cell: &dyn Fn(&str) -> bool) -> Result<Group<'a>> {
    // read the library header
    let mut lexer = Lexer::new(text);
    let Some(first) = lexer.next()? else {
        bail!("no library group found");
    };
    if first.kind != Kind::Word || first.text != "library" {
        bail!("line {}: expected 'library', found {}", first.line, first.describe());
    }
    let arguments = arguments(&mut lexer, "library")?;
    lexer.expect_punct(b'{', "library")?;

    // read the body
    let mut library = Group {
        kind: first.text,
        arguments,
        line: first.line,
        simple: Vec::new(),
        complex: Vec::new(),
        groups: Vec::new(),
    };
    body(&mut lexer, &mut library, true, &|kind, arguments| {
        kind != "cell" || arguments.first().is_none_or(|name| keep_cell(&name.text))
    })?;

    // refuse trailing text
    if let Some(token) = lexer.next()? {
        bail!("line {}: text after the end of the library: {}", token.line, token.describe());
    }
    Ok(library)
}

/// Reads `( a, b, ... )`
fn arguments<'a>(lexer: &mut Lexer<'a>, within: &str) -> Result<Vec<Token<'a>>> {
    lexer.expect_punct(b'(', within)?;
    let mut values = Vec::new();
    loop {
        // take a value
        let token = lexer.expect_any(within)?;
        match token.kind {
            Kind::Punct(b')') if values.is_empty() => return Ok(values),
            Kind::Word | Kind::Quoted => values.push(token),
            _ => bail!("line {}: unexpected {} in {within}", token.line, token.describe()),
        }

        // take a comma or end
        let separator = lexer.expect_any(within)?;
        match separator.kind {
            Kind::Punct(b')') => return Ok(values),
            Kind::Punct(b',') => {}
            _ => bail!("line {}: expected ',' or ')' in {within}, found {}", separator.line, separator.describe()),
        }
    }
}

/// Reads the statements of a group up to its closing brace. With `keep`
/// false the statements are parsed and discarded.
fn body<'a>(
    lexer: &mut Lexer<'a>,
    group: &mut Group<'a>,
    keep: bool,
    wanted: &dyn Fn(&str, &[Token<'a>]) -> bool,
) -> Result<()> {
    let within = format!("{} group of line {}", group.kind, group.line);
    loop {
        // read the statement name
        let Some(name) = lexer.next()? else {
            bail!("line {}: file ends inside the {within}", lexer.line);
        };
        match name.kind {
            Kind::Punct(b'}') => return Ok(()),
            Kind::Word => {}
            _ => bail!("line {}: expected an attribute or group name, found {}", name.line, name.describe()),
        }

        let after = lexer.expect_any(&within)?;
        match after.kind {
            // read a simple attribute
            Kind::Punct(b':') => {
                let value = lexer.expect_any(&within)?;
                if !matches!(value.kind, Kind::Word | Kind::Quoted) {
                    bail!("line {}: attribute {} has no value", name.line, name.text);
                }
                lexer.skip_punct(b';')?;
                if keep {
                    group.simple.push(Attribute { name: name.text, values: vec![value], line: name.line });
                }
            }

            // read a complex attribute or group
            Kind::Punct(b'(') => {
                lexer.peeked = Some(after);
                let values = arguments(lexer, &name.text)?;
                // check for an opening brace
                if matches!(lexer.peek()?, Some(token) if token.kind == Kind::Punct(b'{')) {
                    lexer.next()?;
                    let keep_child = keep && wanted(&name.text, &values);
                    let mut child = Group {
                        kind: name.text,
                        arguments: values,
                        line: name.line,
                        simple: Vec::new(),
                        complex: Vec::new(),
                        groups: Vec::new(),
                    };
                    body(lexer, &mut child, keep_child, wanted)?;
                    if keep_child {
                        group.groups.push(child);
                    }
                } else {
                    lexer.skip_punct(b';')?;
                    if keep {
                        group.complex.push(Attribute { name: name.text, values, line: name.line });
                    }
                }
            }

            _ => {
                bail!("line {}: expected ':' or '(' after {}, found {}", after.line, name.describe(), after.describe())
            }
        }
    }
}

// Attribute access

impl<'a> Group<'a> {
    pub(crate) fn groups<'s>(&'s self, kind: &'s str) -> impl Iterator<Item = &'s Group<'a>> + 's {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    pub(crate) fn describe(&self) -> String {
        match self.arguments.first() {
            Some(name) => format!("{} {} (line {})", self.kind, name.text, self.line),
            None => format!("{} group of line {}", self.kind, self.line),
        }
    }

    pub(crate) fn name(&self) -> Result<&str> {
        match self.arguments.as_slice() {
            [name] => Ok(&name.text),
            _ => bail!("line {}: {} group must have exactly one name", self.line, self.kind),
        }
    }

    pub(crate) fn simple(&self, name: &str) -> Result<Option<&Token<'a>>> {
        let mut found = self.simple.iter().filter(|attribute| attribute.name == name);
        let first = found.next();
        if let Some(second) = found.next() {
            bail!("line {}: {name} is given twice in {}", second.line, self.describe());
        }
        Ok(first.map(|attribute| &attribute.values[0]))
    }

    pub(crate) fn complex(&self, name: &str) -> Result<Option<&Attribute<'a>>> {
        let mut found = self.complex.iter().filter(|attribute| attribute.name == name);
        let first = found.next();
        if let Some(second) = found.next() {
            bail!("line {}: {name} is given twice in {}", second.line, self.describe());
        }
        Ok(first)
    }

    pub(crate) fn string(&self, name: &str) -> Result<Option<String>> {
        Ok(self.simple(name)?.map(|token| token.text.to_string()))
    }

    pub(crate) fn required_string(&self, name: &str) -> Result<String> {
        self.string(name)?.ok_or_else(|| anyhow!("{} has no {name}", self.describe()))
    }

    pub(crate) fn number(&self, name: &str) -> Result<Option<f64>> {
        self.simple(name)?.map(|token| number(token, name)).transpose()
    }

    pub(crate) fn required_number(&self, name: &str) -> Result<f64> {
        self.number(name)?.ok_or_else(|| anyhow!("{} has no {name}", self.describe()))
    }
}

pub(crate) fn number(token: &Token, attribute: &str) -> Result<f64> {
    parse_number(token.text.trim())
        .ok_or_else(|| anyhow!("line {}: {attribute} value {} is not a number", token.line, token.describe()))
}

pub(crate) fn parse_number(text: &str) -> Option<f64> {
    text.parse::<f64>().ok().filter(|value| value.is_finite())
}

/// Splits a quoted list such as "0.1, 0.2, 0.3"
pub(crate) fn number_list(token: &Token, attribute: &str) -> Result<Vec<f64>> {
    token
        .text
        .split(',')
        .map(|item| {
            parse_number(item.trim())
                .ok_or_else(|| anyhow!("line {}: {attribute} entry '{}' is not a number", token.line, item.trim()))
        })
        .collect()
}
