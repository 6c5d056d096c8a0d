// ============================================================================
// ring/pcell.rs : the kit's device PCells through klayout/pcells.py
// ============================================================================

use std::path::Path;
use std::process::Command;

use crate::geom::Rect;

pub const SCRIPT: &str = "klayout/pcells.py";

#[derive(Clone, Debug)]
pub struct Request {
    pub pcell: String,
    pub params: Vec<(String, String)>,
}

/// One PCell's shapes about its own origin, pin shapes left out because the
/// block labels its own ports.
#[derive(Clone, Debug)]
pub struct Device {
    pub boxes: Vec<((i16, i16), Rect)>,
}

impl Device {
    pub fn on(&self, layer: (i16, i16)) -> Vec<Rect> {
        self.boxes.iter().filter(|(on, _)| *on == layer).map(|(_, rect)| *rect).collect()
    }

    pub fn bbox(&self) -> Rect {
        let mut rects = self.boxes.iter().map(|(_, rect)| *rect);
        let first = rects.next().unwrap();
        rects.fold(first, |a, b| Rect::new(a.x0.min(b.x0), a.y0.min(b.y0), a.x1.max(b.x1), a.y1.max(b.y1)))
    }
}

pub fn expand(requests: &[Request], work: &Path) -> Result<Vec<Device>, String> {
    std::fs::create_dir_all(work).map_err(|error| format!("{}: {error}", work.display()))?;
    let request_path = work.join("pcells_request.json");
    let result_path = work.join("pcells_result.json");
    let body: Vec<serde_json::Value> = requests
        .iter()
        .map(|request| {
            let params: serde_json::Map<String, serde_json::Value> =
                request.params.iter().map(|(key, value)| (key.clone(), serde_json::Value::String(value.clone()))).collect();
            serde_json::json!({ "pcell": request.pcell, "params": params })
        })
        .collect();
    std::fs::write(&request_path, serde_json::Value::Array(body).to_string()).map_err(|error| format!("{}: {error}", request_path.display()))?;
    let _ = std::fs::remove_file(&result_path);
    if !Path::new(SCRIPT).exists() {
        return Err(format!("{SCRIPT} is missing; run detox from the project's root"));
    }
    let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".to_string());
    let output = Command::new(&python)
        .arg(SCRIPT)
        .arg(&request_path)
        .arg(&result_path)
        .output()
        .map_err(|error| format!("cannot run {python}: {error}"))?;
    if !output.status.success() {
        return Err(format!("{SCRIPT} failed: {}", String::from_utf8_lossy(&output.stderr).trim()));
    }
    let text = std::fs::read_to_string(&result_path).map_err(|error| format!("{}: {error}", result_path.display()))?;
    parse(&text, requests.len()).map_err(|error| format!("{}: {error}", result_path.display()))
}

pub fn parse(text: &str, count: usize) -> Result<Vec<Device>, String> {
    let value: serde_json::Value = serde_json::from_str(text).map_err(|error| format!("garbled PCell shapes: {error}"))?;
    let entries = value.as_array().ok_or("the PCell shapes are not a list")?;
    if entries.len() != count {
        return Err(format!("{} PCells came back for {count} asked", entries.len()));
    }
    let mut devices = Vec::new();
    for entry in entries {
        let boxes = entry.get("boxes").and_then(|boxes| boxes.as_array()).ok_or("a PCell without boxes")?;
        let mut device = Device { boxes: Vec::new() };
        for record in boxes {
            let numbers: Vec<i64> = record.as_array().map(|fields| fields.iter().filter_map(|field| field.as_i64()).collect()).unwrap_or_default();
            if numbers.len() != 6 {
                return Err(format!("garbled box {record}"));
            }
            // pin purpose
            if numbers[1] == 2 {
                continue;
            }
            device.boxes.push(((numbers[0] as i16, numbers[1] as i16), Rect::new(numbers[2], numbers[3], numbers[4], numbers[5])));
        }
        if device.boxes.is_empty() {
            return Err("a PCell with no shapes".to_string());
        }
        devices.push(device);
    }
    Ok(devices)
}
