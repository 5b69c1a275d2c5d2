from piri import fit
from benches import tone
from benches.common import emit, run_folder

TARGETS = 3


def main():
    folder = run_folder()
    rows = tone.record(folder, "thd", TARGETS)

    # every setting read before any figure is printed
    settings = [tone.setting(folder, "thd", row) for row in rows]
    for setting in settings:
        emit(f"thd_{setting.target // 1000}k_db", setting.thd_db)
        emit(f"f0_{setting.target // 1000}k_hz", setting.frequency)

    emit("thd_db", fit.worst([setting.thd_db for setting in settings], key=lambda value: value))


if __name__ == "__main__":
    main()
