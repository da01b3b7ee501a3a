use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug)]
pub enum Error {
    Rule { rule: String, file: PathBuf, what: String },
    Deck { file: PathBuf, what: String },
    Template { item: String, what: String },
    Cell { cell: String, what: String },
    Solver { cell: String, result: String, group: String },
    Io { path: PathBuf, what: String },
}

pub type Result<T> = std::result::Result<T, Error>;

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::Rule { rule, file, what } => {
                write!(f, "rule {rule} in {}: {what}", file.display())
            }
            Error::Deck { file, what } => write!(f, "deck file {}: {what}", file.display()),
            Error::Template { item, what } => write!(f, "template {item}: {what}"),
            Error::Cell { cell, what } => write!(f, "cell {cell}: {what}"),
            Error::Solver { cell, result, group } => write!(
                f,
                "cell {cell}: solver result {result} after constraint group '{group}'; no file written"
            ),
            Error::Io { path, what } => write!(f, "{}: {what}", path.display()),
        }
    }
}

impl std::error::Error for Error {}

pub fn io_error(path: &Path, error: impl fmt::Display) -> Error {
    Error::Io { path: path.to_path_buf(), what: error.to_string() }
}

pub fn cell_error(cell: &str, what: impl Into<String>) -> Error {
    Error::Cell { cell: cell.to_string(), what: what.into() }
}
