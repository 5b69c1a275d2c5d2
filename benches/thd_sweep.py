from piri import fit
from benches import tone
from benches.common import emit, run_folder

TARGETS = 7


def main():
    folder = run_folder()
    rows = tone.record(folder, "thd_sweep", TARGETS)
    settings = [tone.setting(folder, "thd_sweep", row) for row in rows]

    print("| f0 target (kHz) | f0 (Hz) | VC (V) | THD (dB) |")
    print("|---|---|---|---|")
    for target, frequency, control, value in settings:
        print(f"| {target / 1000:g} | {frequency:.0f} | {control:.4f} | {value:.2f} |")
    for setting in settings:
        emit(f"thd_{setting.target // 1000}k_db", setting.thd_db)
    emit("thd_db", fit.worst([setting.thd_db for setting in settings], key=lambda value: value))


if __name__ == "__main__":
    main()
