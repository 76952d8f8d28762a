use anyhow::{Context, Result};
use sha2::{Digest, Sha256};
use std::path::Path;
use std::sync::OnceLock;

pub fn render(template_name: &str, context: minijinja::Value) -> Result<String> {
    let path = templates_dir().join(template_name);
    let source = std::fs::read_to_string(&path).with_context(|| format!("cannot read deck template {}", path.display()))?;
    let mut environment = minijinja::Environment::new();
    environment.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
    environment.add_template_owned(template_name.to_string(), source)?;
    let text = environment.get_template(template_name)?.render(context)?;
    Ok(text)
}

pub fn templates_dir() -> std::path::PathBuf {
    match std::env::var("SCALEDLIB_TEMPLATES") {
        Ok(dir) => dir.into(),
        Err(_) => Path::new(env!("CARGO_MANIFEST_DIR")).join("templates"),
    }
}

/// Hash of a deck with the text of every file it includes and the simulator's version, so that
/// a change of subcircuit, model file or ngspice forces a new run.
pub fn deck_hash(deck: &str, included: &[&Path]) -> Result<String> {
    let mut hasher = Sha256::new();
    hasher.update(deck.as_bytes());
    hasher.update(super::runner::SPICEINIT.as_bytes());
    for path in included {
        let bytes = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
        hasher.update(&bytes);
    }
    hasher.update(model_tree_hash()?.as_bytes());
    hasher.update(ngspice_version()?.as_bytes());
    Ok(hex(&hasher.finalize()))
}

fn model_tree_hash() -> Result<String> {
    static HASH: OnceLock<Result<String, String>> = OnceLock::new();
    HASH.get_or_init(|| {
        let root = crate::config::model_library().map_err(|e| e.to_string())?;
        let dir = root.parent().ok_or("model library has no folder")?.to_path_buf();
        let mut files = Vec::new();
        collect_files(&dir, &mut files).map_err(|e| e.to_string())?;
        files.sort();
        let mut hasher = Sha256::new();
        for file in files {
            hasher.update(file.to_string_lossy().as_bytes());
            hasher.update(std::fs::read(&file).map_err(|e| e.to_string())?);
        }
        Ok(hex(&hasher.finalize()))
    })
    .clone()
    .map_err(anyhow::Error::msg)
}

fn collect_files(dir: &Path, files: &mut Vec<std::path::PathBuf>) -> std::io::Result<()> {
    for entry in std::fs::read_dir(dir)? {
        let path = entry?.path();
        if path.is_dir() {
            collect_files(&path, files)?;
        } else {
            files.push(path);
        }
    }
    Ok(())
}

pub fn ngspice_version() -> Result<String> {
    static VERSION: OnceLock<Result<String, String>> = OnceLock::new();
    VERSION
        .get_or_init(|| {
            let output = std::process::Command::new("ngspice").arg("--version").output().map_err(|e| format!("ngspice could not be started: {e}"))?;
            let text = String::from_utf8_lossy(&output.stdout);
            text.lines()
                .find(|line| line.contains("ngspice-"))
                .map(|line| line.trim_matches(|c: char| c == '*' || c.is_whitespace()).to_string())
                .ok_or_else(|| "ngspice --version printed no version".to_string())
        })
        .clone()
        .map_err(anyhow::Error::msg)
}

/// A number as ngspice reads it, with enough digits for picoseconds and femtofarads.
pub fn spice_number(x: f64) -> String {
    format!("{x:.6e}")
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn included_file_changes_hash() {
        if std::env::var("PDK_ROOT").is_err() {
            panic!("PDK_ROOT is not set");
        }
        let dir = std::env::temp_dir().join(format!("scaledlib-hash-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let subckt = dir.join("cell.sp");
        std::fs::write(&subckt, "Vnbti0 g_nbti0 g DC 0.0500\n").unwrap();
        let first = deck_hash("* deck\n", &[&subckt]).unwrap();
        assert_eq!(first, deck_hash("* deck\n", &[&subckt]).unwrap());
        std::fs::write(&subckt, "Vnbti0 g_nbti0 g DC 0.0800\n").unwrap();
        let second = deck_hash("* deck\n", &[&subckt]).unwrap();
        assert_ne!(first, second);
        assert!(deck_hash("* deck\n", &[&dir.join("missing.sp")]).is_err());
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
