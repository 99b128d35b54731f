use std::fmt;
use std::path::PathBuf;

#[derive(Debug)]
pub enum Error {
    Pdk(String),
    Device(String),
    Design(String),
    Layout(String),
    Io { path: PathBuf, message: String },
}

impl Error {
    pub fn io(path: impl Into<PathBuf>, error: impl fmt::Display) -> Self {
        Error::Io {
            path: path.into(),
            message: error.to_string(),
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::Pdk(text) => write!(f, "process kit: {text}"),
            Error::Device(text) => write!(f, "device: {text}"),
            Error::Design(text) => write!(f, "design: {text}"),
            Error::Layout(text) => write!(f, "layout: {text}"),
            Error::Io { path, message } => write!(f, "{}: {message}", path.display()),
        }
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;
